# Delay: R_T's width at the passive crossings

## 1 Failure

The five sign-off corners pair slow transistors with high R and C and fast transistors with low R
and C. signoff/delay_crossings.toml crosses them, at 27 C and at both ends of the temperature
range, and holds the delay testbench to the specification's 1.5 us to 2.5 us. Its first run
(schematic, pac_integ extracted, design as committed) gave the delays below, 5 of 6 outside.

| crossing | process, R and C | temp | VIN | VGH / VADD | delay (us) | slope (V/us) |
|---|---|---|---|---|---|---|
| ff_high_rc      | ff, high | 27 C  | 3.3 V | 9.25 / 4.5 V | 2.618  | 4.57 |
| ff_high_rc_hot  | ff, high | 105 C | 3.6 V | 10 / 5 V     | 2.601  | 4.50 |
| ff_high_rc_cold | ff, high | -40 C | 3.6 V | 10 / 5 V     | 2.562  | 4.60 |
| ss_low_rc       | ss, low  | 27 C  | 3.3 V | 9.25 / 4.5 V | 1.496 | 5.59 |
| ss_low_rc_hot   | ss, low  | 105 C | 3.0 V | 8.5 / 4 V    | 1.523 | 5.50 |
| ss_low_rc_cold  | ss, low  | -40 C | 3.0 V | 8.5 / 4 V    | 1.496 | 5.61 |

## 2 Cause

R_T is res_generic_nd, 0.5 um wide and 2701 um long. The kit takes a diffusion resistor's width
bias from the transistor corner (22.5 nm a side at ss and ff), so an operating point of R_T alone
at 0.6 V and 27 C, typical R, draws 0.957 uA at tt, 1.040 uA at ss and 0.874 uA at ff. The delay
follows R_T, and the MIM's own corner adds to it. At the sign-off corners the two spreads cancel.
At the crossings they add.

The same operating point gives the figures below for other widths at the squares of the present
R_T (27 C for the spread, 105 C for the leakage of the upper end's junction).

| R_T | ss against tt | ff against tt | leakage at 105 C, tt |
|---|---|---|---|
| res_generic_nd, w = 0.5       | +8.7% | -8.7% | 0.99% |
| res_generic_nd, w = 2         | +2.2% | -2.2% | 5.3%  |
| res_generic_nd__hv, w = 1.5   | +3.0% | -3.0% | 0.28% |
| res_generic_nd__hv, w = 2     | +2.2% | -2.2% | 0.46% |

The thick-oxide n+ diffusion (res_generic_nd__hv) has the thin one's width bias, 0.95 of its
sheet resistance, a temperature coefficient within 1.2% of it (1.405e-3/K against 1.422e-3/K) and
a junction that leaks far less per area. A wide thin resistor would have traded the width error
for leakage at 105 C.

## 3 Attempts, not kept

Each attempt met the delay at every crossing, but each moved vref_startup with pac_bgr extracted
(startup testbench, signoff sim of a copy of signoff/pacslew.toml with pac_bgr's layout) by more
than a tenth at one or more corners. That figure is a listed miss (extracted_pac_bgr), so no
attempt is kept, and the delay row of signoff/delay_crossings.toml stands in signoff/pending.

| attempt | R_T and layout | delay at the crossings (us) | vref_startup extracted, tt / slow_hot / slow_cold / fast_hot / fast_cold (%) |
|---|---|---|---|
| as committed | res_generic_nd w = 0.5, l = 2701, 20 strips in row 0 | 1.496 to 2.618 | 0.34 / 1.88 / 0.83 / 1.58 / 0.40 |
| 1 | res_generic_nd__hv w = 2, l = 11092.14, 82 strips in R_T's place; cell 729.1 um by 307.2 um | 1.587 to 2.454 | 7.40 / 2.19 / 1.00 / 3.70 / 0.34 |
| 2 | as 1, drawn at the end of row 0 after the MIMs; cell 729.4 um by 307.2 um | as 1 (same schematic) | 0.26 / 1.87 / 0.87 / 1.76 / 0.28 |
| 3 | res_generic_nd__hv w = 1.5, l = 8342.72, 62 strips at the end of row 0; cell 676.0 um by 306.5 um | 1.575 to 2.473 | 0.26 / 3.16 / 0.86 / 3.41 / 0.38 |

Attempt 1 also ran signoff/pac_bgr.toml (drc, lvs, pex, the ready row and the layout fault all
passed, 223,980 um2), the slope at the crossings (4.50 to 5.61 V/us, unchanged), pm_iref1 (65.5 deg
at fast_hot, 68.8 deg at tt, against 86.4 deg at tt before, since R_T's junction now puts about 9 pF
(at zero bias) on the converter's source), vref_startup on the schematic (0.13% at most) and the
startup testbench at the eight crossings of `make crossings` (0.73% at most, against 1.18% in
Crossings, section 2). Attempts 2 and 3 were extracted by those signoff sim runs only, and drc and
lvs were not run on them.

## 4 The extracted start-up against the time step

The moves in section 3 are not tied to the resistor. Each startup deck that signoff wrote for the
extracted runs was run again in ngspice with the same settings and one change: the largest step
at 80 ns or 125 ns instead of 100 ns, or an unconnected pulse source added. The table gives
vref_err_pct for the plain deck, 80 ns, 125 ns and the pulse, in that order. Swap A is the cell of
attempt 1 with the committed R_T typed back into its strips, and swap B the committed cell with
attempt 1's R_T typed into its strips.

| corner | as committed | attempt 1 | attempt 2 | attempt 3 | swap A | swap B |
|---|---|---|---|---|---|---|
| tt        | 0.34 0.35 0.36 0.35 | 7.40 3.21 0.35 0.33 | 0.26 0.27 0.32 0.26 | 0.26 0.26 0.25 0.26 | 0.35 0.31 0.35 0.33 | 0.34 0.33 0.36 0.35 |
| slow_hot  | 1.88 1.96 2.05 0.57 | 2.19 2.13 1.91 2.13 | 1.87 1.82 1.89 5.43 | 3.16 1.81 1.90 1.87 | 2.19 2.13 2.19 2.13 | 2.03 2.00 2.05 2.06 |
| slow_cold | 0.83 1.33 0.77 0.91 | 1.00 0.95 1.08 0.78 | 0.87 1.10 1.49 0.90 | 0.86 1.10 1.49 0.90 | not run | not run |
| fast_hot  | 1.58 1.51 1.45 1.51 | 3.70 1.56 1.46 1.49 | 1.76 1.60 1.51 1.52 | 3.41 0.01 1.51 1.53 | 0.38 1.61 1.37 1.29 | 1.29 5.93 1.39 1.30 |
| fast_cold | 0.40 0.00 0.37 0.39 | 0.34 2.15 0.31 0.43 | 0.28 1.76 0.36 0.01 | 0.38 0.44 0.37 0.01 | 0.35 2.09 0.29 0.33 | 0.39 0.01 0.42 0.39 |

The committed design itself spans 0.57% to 2.05% at slow_hot. Attempt 1's tt deck, run again to
40 us with the core's nodes saved (7.06%), shows the mirror gate dipping by 19 mV at RDY's edge
and the core's VREF node jumping from 0.594 V to 0.646 V, where the committed design's deck shows
neither. That is the event of the path from the mirror gate to GND through xmgr and xmgq (design
review, entry 31). Neither the relaid cell alone (swap A) nor the new resistor alone
(swap B) is free of it. Any change of pac_bgr's cell moves where that event fires, so the R_T
change cannot be judged on this figure until the start-up's ready edge breaks before it makes.

## 5 Status

R_T stays res_generic_nd, 0.5 um by 2701 um. The delay row at the crossings stands in
signoff/pending with the committed design's figures (2.618 us at ff_high_rc, 1.496 us at
ss_low_rc). Attempt 2 is the change to take up once the start-up is mended.
