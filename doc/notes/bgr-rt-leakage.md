# pac_bgr: I_REF1 drift with temperature

## 1 Failure

I_REF1 in the bgr bench rises from 0.250 uA at slow_cold to 0.277 uA at slow_hot, and from
0.256 uA at fast_cold to 0.283 uA at fast_hot, although V' carries the tilt that should hold
V'/R_T flat.

## 2 Cause

A DC run of R_T alone with 0.6 V across it draws 0.279 uA at -40 C, 0.254 uA at 27 C and 0.260 uA
at 105 C at the fast corner. The kit models res_generic_nd with two p-well diodes of w*l/2 each, and
at 105 C the diode at the upper end leaks about 30 nA, 12% of I_REF1. Both converters also read
about 6 mV (1%) low at fast_hot, which is the systematic offset of their NMOS load mirror.

## 3 Fix

I_REF1 is now about 1 uA, with K1 = 1 in pac_integ, so R_T is a quarter of its length (2701 um).
A DC run of R_T alone with 0.6 V across it at fast_hot gives the leakage below.

| R_T length | leakage at 105 C | share of the R_T current |
|---|---|---|
| 10343 um | 32.7 nA | 16% |
| 5171 um  | 16.4 nA | 4.0% |
| 2586 um  | 8.2 nA  | 1.0% |

The delay testbench then gives 1.711 us at fast_hot against 1.712 us at fast_cold (the latter with
a 0.5 ns step limit), and 2.290 us at slow_hot against 2.267 us at slow_cold. The cost is 0.75 uA
more in the K1 mirror. The converter offset is unchanged.
