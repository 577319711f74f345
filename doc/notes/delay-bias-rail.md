# Delay: buffer bias too slow at start-up

## 1 Failure

The startup testbench gave 48.4% VREF error at 20 us at slow_cold, against 1%, while the core's
own VREF node had settled by 15.5 us. The VREF port stayed at 0.128 V until then, overshot to
0.857 V at 20.5 us and settled only at RDY (22.6 us). VT reached V' only after 35 us.

## 2 Cause

The buffers first ran from a rail of their own, a PMOS diode fed by one NMOS unit from the IB
mirror (about 60 nA). That unit starts only once the core carries current, and it had to pull 13
PMOS gates down by 1.2 V. The rail sat at 2.97 V until 13 us and settled at 18 us. The follower's
0.8 pF compensation capacitor then needed the 0.12 uA tail to slew it up by 1.5 V.

## 3 Fix

The buffers now hang on the core mirror gate (vg), so they start with the core. Their eight units
add about 30% to the gate capacitance of vg. The core loop margin falls from 73.3 deg to
68.8 deg at tt and from 69.5 deg to 64.9 deg at fast_cold. The follower's capacitor is 0.2 pF.
The startup testbench then gives 0.038% at tt and 0.054% at slow_cold.
