# pac_bgr: RDY during a slow VIN ramp

## 1 Failure

In the bgr_start bench at tt with a 1 ms ramp and Enable tied to VIN, RDY rose at VIN = 1.75 V while
VREF was at 0.17 V. VREF reached its final value 10 us later, but RDY had already released the
chip.

## 2 Cause

The start-up reference is a resistor from VIN, so the ok and aok thresholds fall with VIN, and the
Schmitt threshold of the delay falls with it too. Near 1.7 V the core amplifier is short of
headroom and the core climbs slowly, yet it passes thresholds that have shrunk to about a third of
their value at 3.3 V.

## 3 Fix

A third condition, vok, gates the delay. A branch of a PMOS diode, R_u and a PNP draws current only
once VIN exceeds a PMOS gate drop plus VBE, which is what the core amplifier needs, and vok compares
that current with three reference units. RDY now rises at the VIN values below in the 1 ms ramp.

| corner    | VIN at RDY | VREF error at RDY |
|-----------|------------|-------------------|
| tt        | 2.43 V     | 0.04%             |
| slow_hot  | 2.02 V     | 0.06%             |
| slow_cold | 2.81 V     | 0.004%            |
| fast_hot  | 1.94 V     | 0.86%             |
| fast_cold | 2.73 V     | 0.01%             |

Note that slow_cold leaves only 0.19 V of margin to the 3.0 V minimum of VIN.
