# pac_ls: GP on-level

## 1 Failure

In the first cut the pull-down reached GP through a PMOS follower whose gate sat one replica Vsg
below the on-level. A PMOS cascode cuts off about one threshold above its gate, so with the gate
on the level GP stops near VGH - 3.7 V (design review, fault 12). Lowering the gate by a replica
Vsg restores the level, but with M_P off the gate then sits 5.5 V to 6 V below both of its
terminals.

## 2 Fix

The last stage of the shifter is an inverter between VGH and VGHC, so GP's on-level is the
regulated rail itself and no threshold enters it. Its NMOS (xhold) sits in deep n-well with its
p-well on VGHC and stays on while psw is high, so M_P's Miller charge goes into the rail. A fast
path from GP to ground, through a PMOS cascode gated by VGHC and an NMOS cascode on the logic rail,
takes GP down to one threshold above VGHC before xhold closes, so most of the gate charge does not
land on VGHC. Every node of the stage stays within VGH - VGHC of VGH, and the largest gate voltage
against the nearer terminal in pac_ls is 5.07 V at fast_cold.

The level shifter ahead of it is a cascoded cross-coupled pair that drives a PMOS-input latch
between VGH and VGHC. Its input inverter runs from the divider rail, not from VIN, so psw_n is
high whenever psw is low, also with VIN down, and GP powers up high. GP drops at most 0.45 V below
VGH during a VGH ramp with VIN at 0.

The smallest gate drive of M_P (VGH - GP) while psw is high, with its transient during the rise,
is given below for the out bench. The static drive is 4.76 V to 4.79 V.

| corner | tt | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| smallest drive (V) | 4.59 | 4.60 | 4.62 | 4.55 | 4.59 |
