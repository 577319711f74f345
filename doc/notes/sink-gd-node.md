# pac_sink: the gd driver's middle node below GND

## 1 Failure

The vbs_stress row read 6.64 V at fast_hot, 6.43 V at fast_cold and 5.72 V at tt (function bench,
schematic), all on xmgdp2, the lower PMOS of the series pair that lifts gd (the steering cascode's
gate) while SINK is low and AMP_EN high.

## 2 Cause

When SINK rises, the upper PMOS (gate SINK) turns off and gd is pulled to GND. The middle node gdm
follows gd only until the lower PMOS (gate aenb, at GND) stops conducting near its threshold, and
then floats. The 30 um devices' channel charge went into it as they turned off, and gdm sat at
-3.0 V for the whole fall (fast_hot, 255.5 us to 256.4 us), 6.6 V from its well on VIN. The
stress lines had found it outside the rails from 41.7 us on, at every fall.

## 3 Fix

An NMOS (w=1 l=0.5) holds gdm at GND while SINK is high, the state in which neither PMOS
conducts. It adds no path: gd is then held at GND by the pull-down on SINK anyway. The function
bench gives vbs_max_v 5.32 V at fast_hot (largest now on pac_bgr's kick switch xmgs) and 5.16 V
at fast_cold (on pac_out's xcasoff), schematic.
