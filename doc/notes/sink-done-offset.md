# pac_sink: DONE trip offset

## 1 Failure

With 1 um channels in the comparator mirrors, the static trip measured on a 0.1 V/us ramp sat
20 mV to 25 mV below the ratio's value, and reached VADD + 0.245 V at slow_hot, outside the
0.25 V to 0.35 V window. The cause was channel-length modulation at the mirrors' unequal drain
voltages (diode side about 0.9 V, output side about VIN/2).

## 2 Fix

The mirrors now use l=2, with the 1:2 ratio built from repeated 4 um devices so that no width
ratio crosses a model bin. The remaining offset (about 9 mV on VGHM) is cancelled by shortening
one unit of the VADD divider's upper string (l=35.7 instead of 37). Because both dividers are
ratios, the trip follows VADD proportionally, at VADD + 0.265 V for VADD 4.0 V and VADD + 0.33 V
for VADD 5.0 V.
