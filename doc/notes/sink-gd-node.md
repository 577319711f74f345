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

## 3 Attempts, not kept

An NMOS (w=1 l=0.5) holding gdm at GND while SINK is high, the state in which neither PMOS
conducts, met vbs_stress at every corner (4.66 V to 5.32 V, function bench, schematic). In the
clean-clone run of that commit, though, pm_sink found no operating point at slow_hot, and
vref_startup read 1.23% at slow_cold (0.50% without the clamp in the same setup, 0.08% to
0.13% before the detector change of bgr-ready-race.md attempt 4). The start-up at slow_cold
ends within a few tenths of a percent of the row's limit, and the clamp, off in the startup
testbench, moved it over. The clamp is not kept; vbs_stress stays in signoff/pending. 
In a second attempt the pair swapped places: aenb's PMOS at VIN, SINK's PMOS at gd, so that gdm
sits on VIN while SINK holds gd low. vbs_stress then read 6.77 V at fast_hot (function bench,
schematic), again on xmgdp2. gdm now floats whenever AMP_EN is low: it fell to -2.4 V at the end
of each hold, when AMP_EN fell, and to -3.9 V while VIN was off. pm_sink found no operating point
at slow_hot, and vref_startup read 0.95% at slow_cold. Not kept either.

The moves of vref_startup in both attempts need not come from the clamp or the swap. The same
bench at slow_cold moves from 0.12% to 0.92% when only an unconnected pulse is added to the deck
(pac_bgr: start-up and quiescent current after extraction, section 5). pm_sink's lost operating point at slow_hot in attempts 2 and 3 came
with the VT filter of delay-vt-edge.md, not with the driver: the whole signoff run of that design
without any driver change lost it too, and hints of VT in the deck brought it back. In a third attempt the swapped pair got an NMOS from gdm to GND on aenb, so that aenb's PMOS and
that NMOS form an inverter and gdm is driven in every state. vbs_stress then read 5.32 V at
fast_hot (function bench, schematic), met, but the same run missed function, hold_settle
(1639 ns) and undershoot (4.93 V), and pm_sink at slow_hot had not finished after 30 minutes
(signoff sim; the other four corners gave 72.2 to 76.5 deg, and vref_startup read 0.02% to 0.17%).
Why the driver change breaks the hold was not found in this round. Not kept; vbs_stress stays in
signoff/pending after three recorded attempts.
