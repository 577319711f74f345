# pac_bgr: start-up and quiescent current after extraction

## 1 Failure

With pac_bgr simulated from its flat extraction (capacitance only) in the whole circuit, the first
runs at tt read as below, against the schematic of the same commit (signoff sim, one bench each).

| figure | schematic | first extraction |
|---|---|---|
| iq_ua (iq testbench)                 | 5.98  | 27.7 |
| vref_err_pct (startup testbench)     | 0.13  | 1.59 |
| t_rdy_us (startup testbench)         | 16.6  | 21.6 |

The iq testbench reads the current 17 us to 22 us after Enable. The extraction brought RDY there,
so the window held the ready Schmitt's crowbar current, which reaches about 70 uA while the
timer capacitor's node passes mid-rail, and the shifter's start.

## 2 Causes

The runs below took the extracted netlist of the startup testbench and removed groups of its
capacitances, one group a run (ngspice with the sign-off settings, tt).

| capacitances removed | t_rdy_us | vref_err_pct |
|---|---|---|
| none                                              | 22.3 | 2.02 |
| all                                               | 16.4 | 0.12 |
| every one on the timer capacitor's node and its logic | 16.0 | 2.42 |
| between the core's nets and the other nets           | 22.3 | 0.44 |

Three causes came out of these runs and of the largest couplings in the netlist.

- The ready capacitor ct stood in the first row, with the other MIMs, and its node ran on a
  spine and two channel tracks to the timer logic in the top row: about 190 fF beside ct's own
  200 fF, 40 fF of it to the vok PNP's emitter. RDY came 5 us late.
- The channels and spines took nets in the order their columns met them. okb ran beside the
  mirror gate (17 fF), and at RDY's edge the core rang by 7% for about 8 us.
- The core's high-impedance nets (vref_core, vt_core, amp, cz, vg) lay beside the drive nodes of
  the V-to-I converters and R_T's node, which slew for about 10 us at start-up (15 fF to 20 fF each).
  That displacement current into the amplifier's output is an input offset of the core while it
  lasts, and VREF was still 2% off 20 us after VIN's ramp.

## 3 Fixes

- ct now sits at the end of the top row, beside the ready logic: 80 fF of wiring on its node.
- Every channel and the spines take VIN, then the core's sensitive nets, then GND as their shield
  (or an empty track where a channel has no GND), then the other analog nets, then an empty
  track and the switching nets. The largest coupling from a slewing net into the core fell from
  20.5 fF to under 10 fF, and okb no longer meets vg.
- The detectors are held in the states they read once RDY is high (bgr-ready-race.md, attempt 4),
  so no detector can empty ct at RDY's edge.

The figures after the fixes (startup, iq and bgr testbenches, tt, pac_bgr extracted):
vref_err_pct 0.46, t_rdy_us 18.6, iq_ua 5.95, bgr vref_v 0.5955 V.

## 4 Still open: vref_startup at the slow corners

A whole `signoff run` of signoff/pacslew.toml with pac_bgr extracted (after the fixes above) met
every locked row it had met on the schematic except vref_startup, and the rise row, whose miss
was a step-size effect (logic-latch-step.md). vref_startup read 0.46% at tt, 0.45% at fast_cold,
1.40% at fast_hot, 1.91% at slow_hot and 3.79% at slow_cold (startup testbench, VIN 3.0 V at the
slow corners). At slow_cold the amplifier kick ends only at 15 us, the core then overshoots to
0.77 V and is within 1% only from about 23 us. With the schematic the same bench reads 0.08% to
0.13%. The attempts, each on the startup testbench at all five corners with pac_bgr extracted:

| attempt | change | vref_err_pct over the corners |
|---|---|---|
| 1 | net order and shields of section 3 (from 2.02% at tt before them) | 0.45 to 3.79 (slow_cold) |
| 2 | output kick device 12 um wide instead of 6 um, so the kick ends sooner | 0.24 to 3.46 (slow_hot), 3.33 at slow_cold |
| 3 | output kick device 20 um wide | 0.17 to 11.6 (slow_hot, the core overshoots further), 1.45 at slow_cold |

None of the three meets the row at every corner, so signoff/pacslew.toml still simulates pac_bgr
from its schematic, and the item stands in signoff/pending as extracted_pac_bgr. The kick sizes of
attempts 2 and 3 are not kept.

The runs below looked for the cause. Each took the startup testbench's extracted netlist at the
five corners and typed the change into it (no new layout), next to the same change on the
schematic, with the sign-off settings.

- Removing groups of extracted capacitances moved the slow_cold figure anywhere from 0.36% to
  7.2%, with no group alone responsible. Moving the couplings of A and B to other nets onto GND
  made tt worse (0.86%).
- The extraction's capacitances on vg, amp, cz, A, B and vref_core, added to GND in a copy of the
  pm_bgr deck, lower the core loop's margin at slow_cold from 58.6 deg at 189 kHz to 49.4 deg at
  130 kHz. vg's 0.67 pF (0.43 pF of it to VIN) costs 4 deg of that. The pm_bgr row itself is
  measured on the schematic.
- aok ends the amplifier kick on a current comparator of about 20 nA against 40 fF. Its node needs
  about 1 us to swing, so the kick ends with amp at or above its final level at every corner
  (0.978 V against 0.971 V at slow_cold, schematic), not at the 50% the sizes aim for.
- After the kicks, the core settles as a loop of 130 kHz to 190 kHz, and from 50% of its current
  it needs about 5 us. With the extraction the core rings at about 8 us a period at slow_cold, so
  the value at 20 us depends on where the kicks happen to end.

The attempts that followed, with the vref_startup figure over the five corners:

| attempt | change | schematic | extraction |
|---|---|---|---|
| 4 | aok from three gain-stage copies (ends near 50%), kick 12 um | 0.07 to 0.35% | 3.67% slow_cold, 2.86% slow_hot |
| 5 | an NMOS follower holding cz above a replica level during the kick | 0.04 to 0.24% | 31.6% slow_cold (amp overshoots to 1.10 V) |
| 6 | a landing diode on cz with a kick of twenty 1 um units | RDY never rises: aok settles mid-rail, regulating cz at its threshold | as schematic |
| 7 | mirror diode and gain stage doubled (margin 54.3 deg at slow_cold with the extraction's capacitances) | 0.01 to 0.72% | 0.01 to 0.83% |

Attempts 4 to 6 were run before the VT follower change of delay-vt-edge.md, attempt 7 after it.
That change alone moved the extracted figures to 0.34% (tt), 0.40% (fast_cold), 0.83%
(slow_cold), 1.58% (fast_hot) and 1.88% (slow_hot), and the schematic ones to 0.04% to 0.13%.
Attempt 7 met the row in both views, but with the kick device 4.5 um or 9 um instead of 6 um
it read 9.0% (tt) and 4.3% (slow_cold) extracted, and 1.2% to 1.4% at slow_cold on the schematic.
A design whose figure swings that far for a 25% change in one start-up device is not kept. The
start-up needs kicks whose end does not hang on a slow comparator, or a core loop fast enough to
forget where they ended, before pac_bgr's extraction can stand in for its schematic.

## 5 Start-up figure at slow_cold hangs on the time step

The startup testbench at slow_cold (schematic, after the VT follower change) was rerun with an
RC and a pulse source added to the deck and connected to nothing else, so that only the
simulator's time steps changed.

| deck | tt | slow_hot | slow_cold |
|---|---|---|---|
| as signed off                         | 0.045% | 0.044% | 0.121% |
| pulse at 1 us into 1 kohm and 1 pF    | 0.125% | 0.025% | 0.095% |
| pulse at 2.3 us                       | 0.129% | 0.101% | 0.919% |

The two slow_cold runs agree until 11.7 us. In the one with the pulse at 2.3 us, ok falls back
at 13 us, while the core's current sags after the mirror gate kick, and the kick fires again.
The figure at 20 us is therefore decided by where ok's and aok's comparators happen to turn over,
and the signed-off 0.12% stands beside outcomes near 0.9% of the same circuit. One more mirror
unit switched onto ok's detector once ok is high (hysteresis) made the slow_cold figure steady
but high: 0.81%, and 0.93% with the pulse (schematic).

With the extraction the same test moved tt from 0.33% to 2.17%. There the runs agree until RDY.
At RDY's edge xmgr (gate rdyb) turns off while xmgq (gate rdy) turns on, and for that moment the
mirror gate has a path to GND through kgs. With xmgq removed from the extracted netlist, tt read
0.35% and 0.34% with and without the pulse. xmgq holds kgs against the drift that
bgr-kick-node-drift.md describes, so it stays until a break-before-make order is drawn.

Neither change is kept. The start-up needs its comparators to decide once, and its ready edge
to switch without a path from vg, before its figures at slow_cold mean more than one outcome.

## 6 Loop decks

The loop decks cut pac_bgr_main's loops at nets that the flat extraction does not bring out, so
pm_bgr, pm_iref1, pm_ibh, pm_vref_buf and pm_vt_buf include pac_bgr's schematic and place
pac_bgr_main. pm_sink, where pac_bgr only biases the sink, does the same: with four copies of the
extraction no operating point was found at slow_hot, even with hints on the mirror gates and the
ready capacitor. Holding the detectors at RDY made the ready latch hold either state at DC, and
the schematic decks then failed their operating point search at slow_hot too until the ready
capacitor got a hint of the ready state.

## 7 Seen, not a row

In the bgr_start testbench at slow_hot with a 1 ms VIN ramp (extracted), RDY rose at VIN = 1.5 V,
while VREF was 0.19 V; VREF reached its final level 10 us later at VIN = 1.56 V. The ok detector's
single mirror units conduct before the cascoded VREF leg has headroom, and vok's branch clears at
about 1.38 V when hot. No row covers VREF at RDY's edge during a slow ramp below the operating range.
