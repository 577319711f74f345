# pac_sink: VT kicked by the amplifier's input pair

## 1 Failure

The delay_parts testbench at tt (schematic) showed VT between 0.44 V and 0.90 V around 0.605 V in
the window from VFLK falling to 1 us after it rises. The largest excursion came when AMP_EN turned
the sink amplifier on.

## 2 Cause

The amplifier's input pair had its wells on its tail. The tail steps by about 2 V when AMP_EN
turns the tail current on, and the well's capacitance to the gate carried that step onto VT, which
the VT follower in pac_bgr sinks with only 0.5 uA.

## 3 Fix

The pair's wells sit on VIN. The tail then moves only the pair's own gate-source capacitance, and
only once the channel forms. The largest VT excursion in the same window fell from 48.8% to 16.3%
at tt (delay_parts, schematic, together with the pac_bgr changes of the same round). The sink loop
kept its margin (pm_sink, see the table in pac_bgr: margins of the converter and buffer loops).
