# pac_bgr: start-up kick overshoot and relaxation

## 1 Failure

With a level-sensed kick into the amplifier output alone, VREF reached 1.4 V before the detector
released the kick and then rang for 10 us, so VREF was 23% off at 20 us in the startup bench at tt.
A later version toggled between kick and release every few microseconds and held VREF near 0.7 V.

## 2 Cause

The mirror gate carries about 1 pF of gates and must fall about 1 V before the mirror conducts. The
gain stage slews it at its own current, so the amplifier output had already passed its operating
point when the mirror current arrived. The toggling had two causes. The aok threshold came from a
1 um PMOS mirrored off a 5 um diode, and the narrow device gave close to twice its width ratio, so
aok sat near the nominal current. The kick also flowed through the 300 kohm zero resistor, so the
output that aok reads stood 0.14 V above the charge on the capacitor and fell back at release.

## 3 Fix

Two kicks now run from one resistor reference, both only between enable and ready.

- The mirror gate kick sinks four reference units from vg until ok, that is until three mirror
  units carry more than one reference unit (about 55% of nominal).
- The output kick charges the compensation capacitor directly, roughly 1 uA, until aok, that is
  until a copy of the gain stage carries more than one PMOS reference unit (about 50%). The PMOS
  diode is five units of the same size, so the ratio holds.

The startup bench then gives VREF within 0.11% of final at 20 us at every corner.
