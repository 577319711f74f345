# pac_bgr: VREF step at the RDY edge

## 1 Failure

With RDY taken from a delay capacitor and a plain inverter, RDY glitched and the delay restarted
several times. Once that was cured, every rising RDY edge moved VREF by 2% to 5% for about 5 us.

## 2 Cause

RDY switches off the detectors, and ok then falls. While rdyb was still slewing, ok falling
discharged the delay capacitor again. At the edge itself three nodes disturbed the core. The kick
node below the mirror gate switch was at GND and shared its charge with vg when the switch closed.
The PMOS reference gate rose by 1 V and lifted the floating source of the output kick device above
VIN, so the device leaked into the amplifier output. The reference gates also decayed slowly once
the reference switched off, so a kick device could conduct after ok fell.

## 3 Fix

A Schmitt inverter drives rdyb, so its edge is complete before rdy shuts the detectors. The ready
switch of the mirror gate kick sits next to vg and opens first. The output kick has its switches
in the source, and its source is held at GND once aok is high. The NMOS reference gate is clamped to
GND with RDY. VREF at the first RDY edge is now within 0.9% of final in every bgr_start case.
