# pac_integ: delay and comparator after extraction

## 1 Failure

The first layout of pac_integ passed drc and lvs, and its extraction (capacitance only) moved
the figures below against the schematic (integ and delay testbenches, C_E 39 um a side).

| figure | corner | schematic | extracted |
|---|---|---|---|
| ramp_us      | tt        | 1.919 | 2.061 |
| cmp_delay_ns | tt        | 29.0  | 81.4  |
| cmp_delay_ns | slow_hot  | 36.2  | 99.3  |
| delay_us     | fast_cold | 1.711 | 1.881 |
| delay_us     | slow_hot  | 2.288 | 2.473 |

The delay at slow_hot came within 27 ns of the 2.5 us limit.

## 2 Cause

The extraction adds about 150 fF from C_E's metal4 plate to GND beside the MIM model's own
capacitance, 5% of the ramp node, and about 40 fF on the K1 mirror's output, which is on the ramp
while RUN is high. The comparator was slowed by its own wiring. The first placement spread the
devices on OUT1, OUT2 and NA over about 250 um of the row, and the cascodes' own wells add about
40 fF each to PA and PB.

## 3 Fix

The comparator's devices now sit together in the row, which brought the comparator delay to
57.4 ns at tt and 71.1 ns at slow_hot (integ testbench, extracted). C_E is 37.1 um a side, set
on the extracted layout. The delay testbench with pac_integ extracted then gives the figures
below.

| corner | delay_us |
|---|---|
| tt        | 1.988 |
| fast_cold | 1.722 |
| fast_hot  | 1.754 |
| slow_cold | 2.232 |
| slow_hot  | 2.265 |

The schematic alone now reads about 9% short. The comparator delay after extraction stays about
twice the schematic's, which is above the 30 ns planned in the pacslew architecture, section 3,
and is carried inside the delay figures above.
