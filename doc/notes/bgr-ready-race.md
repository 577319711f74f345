# pac_bgr: core left dead at RDY's edge

## 1 Failure

After the integrator and shifter changes were merged, the bgr testbench at tt read VREF at
0.037 V to 0.099 V and IB at 3 nA from 130 us to 150 us, with RDY high (schematic, run by signoff,
whose ngspice runs with ngbehavior=hsa). At RDY's edge (16.9 us) VREF rose to 1.5 V and VT to
1.8 V, and both then decayed to a state with almost no current. The start-up circuit is off once
RDY is high, so nothing restarts the core. The same deck in ngspice without that setting started
normally, so the outcome hangs on the order of a few nanoseconds at the edge. The other four
corners of the bgr testbench, the startup testbench at all five corners and all 40 bgr_start
cases and 30 mismatch samples are not affected.

## 2 Cause

RDY shuts the detectors (ok, vok) and closes the kick clamps (kg, kgs) at the same instant as rdyb
opens the ready switch on the mirror gate. While both are partly on, the kgs clamp and the ready
switch pull the mirror gate towards GND, and a detector falling early can empty the ready
capacitor through the path that rdyb has not yet cut.

## 3 Attempts

Each attempt was run on the bgr and startup testbenches at all five corners and on bgr_start at
tt, fast_hot and fast_cold (schematic).

| attempt | change | bgr at tt | startup | bgr_start |
|---|---|---|---|---|
| 1 | kgs clamp removed, kgs joins kg through the ok switch | 0.595 V | 3.4% at fast_cold (RDY rose for 30 ns and fell back, then a second kick) | not run |
| 2 | detectors, reference clamp and kick clamps on a copy of RDY 150 ns late (500 um of poly into a 15 um MIM, two inverters) | 0.595 V | met, 0.16% at worst | 4 of 40 cases and 2 of 30 samples at slow_cold not started (VREF 0.76 V after RDY) |
| 3 | as 2, with the output kick's switch back on RDY | 0.963 V at fast_cold | not run | 6 of 24 not started |
| 4 | the detectors held in the states they read once RDY is high: det and ud pulled to VIN by a PMOS on rdyb instead of to GND by an NMOS on rdy | 0.5946 V (schematic), 0.5955 V (extracted) | met | 40 of 40 started (extracted) |

Attempt 4 is kept. Before it, RDY forced ok and vok to their "not ready" states, which opened
two of the paths that empty ct, and only rdyb, falling at the same time, kept them shut. Now no
detector turns over at RDY's edge, so nothing races rdyb. The kgs clamp stays on RDY. The ready
latch holds either state at DC with this change, so the loop decks give its capacitor a hint of
the ready state (bgr-extracted.md).

Before attempt 4, the design kept the kgs clamp on RDY because every locked start-up
row is met with it. The project row bgr_vref holds the bgr testbench's VREF to 0.55 V to 0.65 V at
every corner. With pac_bgr simulated from its extraction it reads 0.590 V to 0.597 V at all five
corners, and the schematic still fails at tt (0.037 V in the clean-clone run), so the row stands in
signoff/pending while the whole circuit simulates pac_bgr's schematic. That race is what attempt 4 removes.

The start-up benches also hold their neighbours in the state pac_logic keeps while RDY is low
(comparator, sink amplifier and shifter off), which is what the bandgap sees in the circuit. The
bgr testbench moves them into the state a delay starts in at 60 us, long after RDY.
