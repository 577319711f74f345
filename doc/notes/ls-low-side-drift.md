# pac_ls: low side of the shifter drifts below VGHC

## 1 Failure

In the function bench at tt, the gate of xlvoff reached 5.96 V against VGH during a fall, over the
5.5 V limit, although the shifter's own bench stayed under 5.0 V. The PMOS cascodes stop pulling
pull_off down one threshold above VGHC, and from then on nothing drives that node. It leaked down
to 3.3 V over the several microseconds that psw stays low in the whole circuit, while the shifter's
bench held psw low for 4 us only.

## 2 Fix

Each low side got a diode-connected deep n-well NMOS to VGHC (xclampon, xclampoff, p-well on
VGHC). It is off while the node sits above VGHC and holds it within a subthreshold Vgs below. The
function bench at tt then gave vg_max_v = 5.37 V (schematic).
