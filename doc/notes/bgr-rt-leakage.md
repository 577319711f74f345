# pac_bgr: I_REF1 drift with temperature (open)

## 1 Failure

I_REF1 in the bgr bench rises from 0.250 uA at slow_cold to 0.277 uA at slow_hot, and from
0.256 uA at fast_cold to 0.283 uA at fast_hot, although V' carries the tilt that should hold
V'/R_T flat.

## 2 Cause

A DC run of R_T alone with 0.6 V across it draws 0.279 uA at -40 C, 0.254 uA at 27 C and 0.260 uA
at 105 C at the fast corner. The kit models res_generic_nd with two p-well diodes of w*l/2 each, and
at 105 C the diode at the upper end leaks about 30 nA, 12% of I_REF1. Both converters also read
about 6 mV (1%) low at fast_hot, which is the systematic offset of their NMOS load mirror.

## 3 Status

Not fixed. R_T's area sets the leakage, and a narrower or shorter R_T changes the delay scheme, so
the choice is left to the delay budget. The converter offset can be cut with a cascoded load or a
longer mirror.
