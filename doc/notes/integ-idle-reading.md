# pac_integ: idle current reading

## 1 Failure

The integ testbench read 2.2 uA to 3.2 uA of idle current against the expected 1.25 uA. It took
the current of the supply source, which sits behind 0.5 ohm and 1 uF. That RC (0.5 us) lags the
block's own current, and the window began 0.5 us after the comparator, drawing several uA, had
turned off. The reading therefore held about 1.6 uA of the capacitor's recharge. Read at the
block's pin, the same run gave 1.24 uA: 1.00 uA in the K1 mirror and 0.25 uA in its diode.

## 2 Fix

The testbench now reads the block's current through a 0 V source in series with its VIN pin. The
supply keeps its source impedance. The idle figure is taken in reset before the first ramp, and
again 0.5 us after the comparator turns off and during a ramp with CMP_EN low, as listed below.

| figure | state |
|---|---|
| idle_ua | RUN and CMP_EN low, before any ramp |
| idle_reset_ua | RUN and CMP_EN low, 0.5 us to 1.0 us after a delay |
| idle_run_ua | RUN high, CMP_EN low, during the ramp |

The K1 mirror carries 1.04 uA in reset at tt, because its drains sit at VIN while the diode sits
at about 1.2 V, so idle_ua reads 1.29 uA.

## 3 Same cause in the logic testbench

The logic testbench reads about 213 nA for pac_logic at tt in the same way. A copy of it with a
0 V source at the block's pin reads 0.79 nA, 0.65 nA and 0.58 nA over 16 us to 17 us, 17 us to
18 us and 18 us to 18.9 us, while the source's current falls from 536 nA to 73 nA and 11 nA over
those windows, a time constant of 0.5 us. The block draws 3.6 pC on the edges at 15 us. Reading
the current at the pin, or starting the window at least 5 us after the last edge, gives the
block's own figure.
