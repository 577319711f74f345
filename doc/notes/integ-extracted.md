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

The comparator's devices now sit together in the row, their slow nodes (OUT1, OUT2, NA, PA, PB)
take the lowest tracks of the channel, and the MIMs are placed with their top edge level with
the MOS row so that every column is about half as long. OUT1 fell from 24 fF to 11 fF of wiring
and OUT2 from 43 fF to 18 fF. C_E is 37.3 um a side, set on the extracted layout. The integ and
delay testbenches with pac_integ extracted (the other blocks schematic) give the figures below.

| corner | delay_us | ramp_us | cmp_delay_ns | ramp_kick_pct |
|---|---|---|---|---|
| tt        | 1.993 | 1.902 | 42.4 | 0.051  |
| fast_cold | 1.728 | 1.649 | 33.6 | 0.494  |
| fast_hot  | 1.759 | 1.677 | 36.5 | 0.119  |
| slow_cold | 2.237 | 2.132 | 48.3 | 0.047  |
| slow_hot  | 2.269 | 2.157 | 52.9 | -0.343 |

The schematic alone now reads about 8% short (delay testbench at tt, 1.840 us against
1.993 us). The comparator delay after extraction is still above the 30 ns planned in the pacslew
architecture, section 3, and is carried inside the delay figures above.

## 4 Mismatch

Twenty fixed-seed mismatch samples of the integ testbench at tt (pac_integ extracted) give the
figures below. The ramp's height above VREF when TRIP rises holds the comparator's offset and the
spread of its own delay together. The ramp's slope per uA of I_REF1 holds the K1 mirror's ratio
and C_E.

| figure | mean | sigma |
|---|---|---|
| trip_level_mv, ramp above VREF at TRIP | 9.7 mV  | 2.13 mV |
| cmp_delay_ns, crossing to TRIP         | 41.1 ns | 5.7 ns, 0.29% of the delay |
| slope_per_iref1                         |         | 0.86% of its mean |
| ramp_kick_pct                           |         | -0.07% to 0.13% over the samples |

The delay testbench over 30 samples at tt (delay_sigma, pac_integ extracted) gives 1.882 us to
2.200 us, a sigma/mean of 3.12% against 3%.
