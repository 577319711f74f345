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
moves no net charge into VREF, is still to be made. The VT row is met since the follower's sink
has a diode of its own and pac_sink filters its VT input (Delay: VT at the VFLK edge).

## 4 Attempts on vref_edge

Each attempt was run on the delay_parts testbench (signoff sim, schematic of every block) at
fast_hot, where the row reads worst, against 10.2% for the unchanged circuit in the same setup.
None is kept.

| attempt | change | vref_edge_pct at fast_hot |
|---|---|---|
| 1 | 270 kOhm (300 um of high-poly) from the buffer's output to the port, 3 MIMs of 30 um at the port | 0.69 with the filter in pac_bgr's top level; with it inside pac_bgr_main, at all five corners: pm_vref_buf -42.6 deg at fast_hot, vref_startup 5.2% to 38.7%, delay 2.76 us at slow_cold |
| 2 | a K1 mirror unit (w=2 l=16, about 0.12 uA) always feeding the comparator's tail, so the tail sits near its level when the comparator is off | 5.96 (one unit), 4.81 (four units), 3.86 (twelve units, 1.5 uA of standing current) |
| 3 | a MIM from the comparator's enable (cmpb, which falls as the tail rises) to VREF, to cancel the tail's charge | 18.6 with 2 um a side, 44.8 with 3 um (the step turned over) |

Analysis: the VREF net carries only the comparator's gate and the wiring, a few hundred fF, so
the charge that the input device's gate takes as the tail rises is several percent of VREF. A
keeper current removes part of the tail's swing only. A cancelling capacitor would have to be
about 1 fF and to match the tail's edge in time at every corner. A capacitance of several pF at
VREF holds the step, but the buffer as built loses its margin with it, even behind 270 kOhm.
What remains to be built is a VREF buffer made for a large capacitive load, or a comparator whose
turn-on moves no charge into VREF.
