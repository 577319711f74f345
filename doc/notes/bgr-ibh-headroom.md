# pac_bgr: IBH converter out of range

## 1 Failure

The loop bench found the IBH converter's loop gain at 0.45 with no unity crossing, and its resistor
node 34 mV below VREF at tt.

## 2 Cause

The follower carries about 1 uA and needs its gate 0.96 V above its source. With the pair's wells
on their sources, the tail sat only 0.9 V above VREF, so the output could not reach the follower
gate and the pair ran in triode.

## 3 Fix

The pair wells of both converters now sit on VIN. The body effect lifts the tail by about 0.3 V, so
the output has room at every corner. The IBH loop then has 88 degrees of margin, and the resistor
nodes follow VREF and V' within about 6 mV (pac_bgr: I_REF1 drift with temperature, section 2).
