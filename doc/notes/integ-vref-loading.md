# pac_integ: comparator loading of VREF

## 1 Failure

VREF left pac_bgr from its output resistors (R3 against both R5 halves) with no buffer, about
1.2 Mohm by the netlist's values. Up to the crossing the pair's tail follows the ramp, and the
VREF input device turns on over the last 100 mV or so. The charge that this moves through its
gate cannot leave VREF through 1.2 Mohm in time. A copy of pac_integ in the testbench whose VREF
sits behind 1.2 Mohm and the 40 fF route shows the error at the crossing below.

| corner | vref_err_rvref_mv | cmp_delay_rvref_ns |
|---|---|---|
| tt        | 42.6 | 162 |
| slow_hot  | 28.0 | 133 |
| slow_cold | 40.2 | 172 |
| fast_hot  | 29.0 | 107 |
| fast_cold | 54.1 | 175 |

That lengthens the delay by 5% to 10%, against the 2% left for such errors in the pacslew
architecture, section 5.1.

## 2 Fix

VREF now reaches pac_integ through a buffer in pac_bgr (Delay: VREF lifted by the comparator).
The integ testbench now takes VREF and IREF1 from pac_bgr itself, so the copy behind 1.2 Mohm was
dropped. It prints VREF's move from before CMP_EN to the crossing (vref_err_mv), -0.5 mV to
-1.6 mV over the five corners (schematic).
