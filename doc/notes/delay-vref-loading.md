# Delay: VREF lifted by the comparator

## 1 Failure

In the delay testbench VREF rose from 0.595 V to between 0.63 V and 0.64 V once CMP_EN turned the
comparator on, and stayed there for the whole ramp. It fell to 0.535 V when the comparator turned
off. The ramp had to climb about 40 mV further, which lengthened the delay by about 7%.

## 2 Cause

VREF left pac_bgr from the core's resistor node, about 1.2 Mohm. While the ramp rises, the
comparator's tail follows it at about 0.3 V/us, and the current through the gate capacitance of
the VREF input device (roughly 30 nA) flows into that resistance. At the crossing the same device
turns on and moves more charge (pac_integ: comparator loading of VREF).

## 3 Fix

The VREF port is the output of a two-stage buffer (pac_bgr_buf) with a common-source NMOS output.
Every charge that the comparator pushes into VREF during the delay is positive, so the NMOS sinks
it, and the Miller capacitor passes a fast kick straight to the NMOS gate. The core's own node
(vref_core) still feeds the IBH converter. At tt VREF now rises by 38 mV for about 0.1 us at
CMP_EN, sags by 6 mV in mid-ramp and is back within 0.1 mV of its static value at the crossing.
The drop when the comparator turns off (to about 0.34 V) comes after TRIP and recovers within
about 0.5 us.

The buffer's offset enters VREF/V' directly. Its systematic part is under 0.1 mV, because the
output device runs at the load mirror's current density. Its random part is set by a 32 um2 pair
and a 32 um2 load mirror.
