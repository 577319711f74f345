# Delay: VREF and VT at the VFLK edge

## 1 Failure

VREF and VT must stay within 1% of their level through every state change, because a delay that
starts while either is off compares the ramp with a wrong level or charges it at a wrong rate. The
delay_parts testbench prints the largest error of each over the 100 ns after VFLK falls
(vref_edge_pct and vt_edge_pct, project rows vref_edge and vt_edge), and over the window up to
1 us after VFLK rises again (vref_window_pct and vt_window_pct).

## 2 Figures

The figures below come from the delay_parts testbench (signoff sim, schematic) after the sink
amplifier's wells moved to VIN (pac_sink: VT kicked by the amplifier's input pair).

| corner | vref_edge_pct | vt_edge_pct | vref_window_pct | vt_window_pct |
|---|---|---|---|---|
| tt        | 7.26  | 5.22 | 34.3 | 16.3 |
| slow_hot  | 8.64  | 5.12 | 35.9 | 16.8 |
| slow_cold | 5.27  | 5.11 | 27.0 | 13.7 |
| fast_hot  | 12.99 | 6.45 | 42.1 | 19.0 |
| fast_cold | 6.75  | 5.38 | 32.9 | 15.9 |

## 3 Status

Both rows are missed and stand in signoff/pending. The VREF error at the edge is the comparator
turning on. Its 200 um2 input device on VREF moves its channel charge into the port faster than
the buffer's NMOS output removes it. The window figure is set by the comparator turning off after
TRIP, which pulls VREF down by about 0.2 V, while the buffer sources only its four mirror units
and takes about 0.5 us to return. A buffer that sources on demand, or a comparator whose switching
moves no net charge into VREF, is still to be made. The VT error that remains comes as the sink
amplifier's tail charges through the pair's gate-source capacitance.
