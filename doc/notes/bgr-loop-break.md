# pac_bgr: core loop margin and where to break it

## 1 Failure

With the compensation capacitor alone the core loop had 46.5 degrees of margin at tt. After a zero
was added, the loop broken at the amplifier inputs gave a phase of -180 degrees at the lowest
frequency at fast_hot, so pm.ctl refused the figure, while the loop broken at the gain stage gave
71 degrees.

## 2 Cause

The mirror gate pole (about 1 pF against the diode's 3.6 uS) and the VREF node sat close to the
crossover. Breaking only the two amplifier inputs also leaves a second path closed, from the gain
stage through the mirror gate to the amplifier tail and back to the output, so that break does not
open the whole loop.

## 3 Fix

A 300 kohm resistor in series with the 1.8 pF capacitor puts a zero near the mirror gate pole. The
loop bench breaks the loop at the gain stage gate, which every path passes, and at the amplifier
inputs with the tail bias held at AC ground as well. The two agree within 2 degrees at every
corner.
