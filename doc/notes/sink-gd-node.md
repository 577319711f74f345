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

## 3 Attempt, not kept

An NMOS (w=1 l=0.5) holding gdm at GND while SINK is high, the state in which neither PMOS
conducts, met vbs_stress at every corner (4.66 V to 5.32 V, function bench, schematic). In the
clean-clone run of that commit, though, pm_sink found no operating point at slow_hot, and
vref_startup read 1.23% at slow_cold (0.50% without the clamp in the same setup, 0.08% to
0.13% before the detector change of bgr-ready-race.md attempt 4). The start-up at slow_cold
ends within a few tenths of a percent of the row's limit, and the clamp, off in the startup
testbench, moved it over. The clamp is not kept; vbs_stress stays in signoff/pending. What is
still to do: the start-up margin at slow_cold first, then the clamp again.
