# Delay: VT at the VFLK edge

VT is the output of pac_bgr's follower buffer (pac_bgr_follower), an NMOS source follower into a
0.5 uA sink, and its only load is the gate of the sink amplifier's input device xma2 in pac_sink.
When VFLK falls, AMP_EN turns the sink amplifier on, and VT must stay within 1% of its level over
the next 100 ns (project row vt_edge, figure vt_edge_pct of the delay_parts testbench).

## 1 Failure

The delay_parts testbench (signoff sim, schematic) gave vt_edge_pct from 5.07% (slow_hot) to
6.14% (fast_hot). At fast_hot VT sat at 0.663 V before the edge, rose to 0.699 V at 12 ns, fell to
0.633 V at 35 ns and rose again to 0.704 V at 70 ns. V' (vt_core) moved by 0.8% with it, through
the follower's input pair.

## 2 Cause

The waveforms below come from the same run (delay_parts, fast_hot, schematic) with the probes
added by hand to its deck. Times are from the VFLK edge. Two mechanisms act together.

| time | event | VT |
|---|---|---|
| 3 ns | AMP_EN connects the ib pin to pac_sink's bias diode. ib steps from 0 V to 2.7 V, and the IB outputs' gate-drain capacitance lifts the IB mirror gate (nbd) from 0.796 V to 0.877 V. It takes about 500 ns to return. | +24 mV at once, through the follower sink's overlap capacitance |
| 5 ns to 500 ns | The follower's sink shares nbd, so its current rises from 0.63 uA to about 1.2 uA. | pulled down, 0.633 V at 35 ns |
| 10 ns to 15 ns | The amplifier's tail charges from 0.94 V to 1.76 V. xma2's gate gives 10 fC to VT. | 0.699 V at 12 ns |
| 40 ns to 80 ns | fb rises from 0.12 V to 0.68 V and xma2 turns on. f2 rises from 0.19 V to 1.16 V and the tail from 1.79 V to 2.13 V. xma2's gate gives another 34 fC. | 0.704 V at 70 ns |

VT carries about 90 fF besides xma2, so the 49 fC that xma2 releases in the first 100 ns is far
more than the follower can hold (it cuts its own current, so the sink removes at most its
0.6 uA). The doubled sink after the ib step removed part of that charge, and so hid most of the
amplifier's share: with the ib step taken out alone, the error grew to 20.7% (attempt 1).

The ideas of holding the tail at its operating level while AMP_EN is low, or of feeding the
follower a larger bias while AMP_EN is high, were not simulated. The first needs the 10 uA tail
current standing in the idle state, against 2 uA of margin to the iq limit, and leaves xma2's
turn-on as fb rises from 0 V (34 of the 49 fC). The second moves the follower's gate-source
voltage by 45 mV per e-fold of its current unless a matched follower device is switched in as
well.

## 3 Attempts

Attempts 1 to 3c were run on the delay_parts deck that signoff wrote for fast_hot, with the
netlist changed by hand and every block from its schematic. The kept design was run by signoff
sim. The gate figure is xma2's gate (node vtf of pac_sink) at TRIP against its level before the
edge, which is what the sink amplifier compares with when the fall begins.

| attempt | change | vt_edge_pct at fast_hot | other effects |
|---|---|---|---|
| 1  | follower sink on a diode of its own (two core mirror units into w=2 l=10), off nbd | 20.7 | nbd's step no longer reaches VT, and xma2's charge stays on the pin |
| 2  | 0.6 Mohm (600 um of high-poly) from VT to xma2's gate, 4 pF MIM at the gate, follower unchanged | 4.89 | the ib step still lifts VT and doubles the sink |
| 3  | 1 and 2 together | 0.24 | gate +0.55% at TRIP |
| 3b | as 3, 0.3 Mohm | 0.43 | gate +0.14% at TRIP |
| 3c | as 3, 0.4 Mohm and 6 pF | 0.23 | gate +0.41% at TRIP |
| kept | as 3, 0.4 Mohm and 4 pF | 0.34 | gate +0.43% at TRIP, peak +2.0% at 70 ns |

## 4 Fix

Both changes of attempt 3 are kept, with 0.4 Mohm and 4 pF. The follower's sink has its own
diode fed by two core mirror units, as the IB diode is, so the ib pin's step reaches only IB.
pac_sink takes VT through the filter, so the charge of the pair's turn-on stays on the 4 pF and
leaves through the resistor at under 30 nA. The follower draws 0.12 uA more, and pac_bgr's layout
carries the three new devices (signoff run signoff/pac_bgr.toml --only drc,lvs passed).

The delay_parts testbench (signoff sim, schematic) gives the figures below.

| corner | vt_edge_pct before | vt_edge_pct with the fix | vref_edge_pct before | vref_edge_pct with the fix |
|---|---|---|---|---|
| tt        | 5.26 | 0.042 | 9.82  | 9.82  |
| fast_hot  | 6.14 | 0.336 | 13.39 | 13.39 |
| fast_cold | 5.42 | 0.107 | 9.07  | 9.07  |
| slow_hot  | 5.07 | 0.038 | 11.18 | 11.18 |
| slow_cold | 5.11 | 0.063 | 7.40  | 7.40  |

The other rows were run before and after the fix by signoff sim on the schematic, as below.

| row | bench | tt before | tt with the fix | fast_hot before | fast_hot with the fix |
|---|---|---|---|---|---|
| delay (us)        | delay     | 1.9861 | 1.9858 | 1.7504 | 1.7528 |
| slope (V/us)      | slope     | 5.017  | 5.028  | 5.488  | 5.501  |
| iq (uA)           | iq        | 5.972  | 6.220  | 6.460  | 6.609  |
| pm_vt_buf (deg)   | pm_vt_buf | 69.65  | 70.37  | 67.14  | 67.87  |
| pm_sink (deg)     | pm_sink   | 68.51  | 74.49  | 65.74  | 72.28  |
| vref_startup (%)  | startup   | 0.122  | 0.045  | 0.124  | 0.126  |

vref_startup at slow_cold fell from 0.500% to 0.121% (startup testbench). During start-up at
slow_cold VT no longer rises to 1.7 V and falls back to 0 V between 8 us and 16 us. Of the 0.25 uA
that iq gained at tt, 0.13 uA is VIN current. The rest comes from VGH, whose current still drifts
by 0.5 uA over the 29 us to 34 us window in both runs. In the sink testbench the amplifier's
feedback node overshoots VT by 10.4 mV at tt and 22.1 mV at fast_hot after AMP_EN, against
36.1 mV and 34.6 mV before. The function testbench at tt (signoff sim, schematic) met the function,
gate_stress, gp_drive, vds_stress, vbs_stress, undershoot and hold_settle rows.

With the filter in place the pm_sink testbench found no operating point at slow_hot (whole
signoff run), because each sink copy now reaches VT through 4 pF. The deck's hints now include VT
and the filter node, and pm_sink reads 72.2 deg (fast_cold) to 76.5 deg (slow_hot) at the five
corners (signoff sim, schematic).
