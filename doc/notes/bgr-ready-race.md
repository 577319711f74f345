# pac_bgr: core left dead at RDY's edge

## 1 Failure

After the integrator and shifter changes were merged, the bgr testbench at tt read VREF at
0.099 V and IB at 3 nA from 130 us to 150 us, with RDY high (schematic, run by signoff, whose
ngspice runs with ngbehavior=hsa). At RDY's edge (16.9 us) VREF rose to 1.5 V, VT to 1.8 V, and
both then decayed to a state with almost no current. The start-up circuit is off once RDY is high,
so nothing restarted the core. The same deck in ngspice without that setting started normally, so
the outcome hung on the order of a few nanoseconds at the edge. The startup testbench at fast_cold
showed the same race without the kgs clamp: RDY rose for 30 ns, fell back, the mirror gate was
pulled 0.2 V down, and VREF stood 3.4% high at 20 us.

## 2 Cause

RDY shut the detectors (ok, vok) and closed the kick clamps (kg, kgs) at the same instant as rdyb
opened the ready switch on the mirror gate. While both were partly on, the kgs clamp and the ready
switch pulled the mirror gate to GND, and a detector falling early could still empty the ready
capacitor through the path that rdyb had not yet cut.

## 3 Fix

The detectors, the reference's clamp and the kick clamps now take a copy of RDY delayed by about
150 ns (500 um of high-resistance poly into a 15 um MIM and two inverters). rdyb is fully low, and
the ready switch open, before any of them moves. bgr and startup then pass at all five corners
(schematic): VREF 0.588 V to 0.597 V, and vref_startup at most 0.16%.

The start-up benches also hold their neighbours in the state pac_logic keeps while RDY is low
(comparator, sink amplifier and shifter off), which is what the bandgap sees in the circuit. The
bgr testbench moves them into the state a delay starts in at 60 us, long after RDY.
