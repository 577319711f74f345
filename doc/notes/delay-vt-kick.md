# Delay: sink amplifier kick into V'

## 1 Failure

The delay testbench gave 1.357 us at tt against 1.945 us planned. When AMP_EN turned the sink
amplifier on at the VFLK edge, VT rose from 0.607 V to 1.224 V and was still at 0.898 V after
0.5 us and 0.651 V after 1 us. I_REF1 and the ramp slope nearly doubled over that time, and the
ramp reached 0.111 V in the first 0.2 us.

## 2 Cause

The sink amplifier's input device (xma2 in pac_sink) has its bulk on the tail. The tail rises by
more than 1 V when AMP_EN turns on, and its charge moves through the gate onto VT. VT was the V'
node itself, a mirror leg into R4 (about 2.3 Mohm), and the same node set I_REF1 through the
V-to-I converter.

A first buffer with a common-source NMOS output, which sinks strongly and sources only its mirror
current, cured the delay at tt. At fast_hot it showed the opposite kick. When SINK switches on,
the sink amplifier pulls VT down, from 0.66 V to 0.33 V, and the 0.24 uA pull-up restored it at
about 0.7 V/us. VGHM then took 80 ns for its first 0.1 V, and the delay grew by about 65 ns.

## 3 Fix

V' stays inside pac_bgr (node vt_core) and feeds only the I_REF1 converter and a buffer. The VT
port is the output of a follower buffer (pac_bgr_follower): a PMOS-input stage drives an NMOS
source follower, loaded by four IB units (about 0.5 uA). The follower returns a downward kick at
once. An upward kick leaves through the sink within about 0.6 us, long before TRIP. The buffers
are listed below at tt.

| buffer | output stage | static current | offset at tt | margin tt / fast_cold |
|---|---|---|---|---|
| VREF (pac_bgr_buf)      | NMOS common source, Miller 0.5 pF with 250 kohm | 0.36 uA | under 0.1 mV | 62.6 / 63.1 deg |
| VT (pac_bgr_follower)   | NMOS follower into 0.5 uA                      | 0.60 uA | -2.3 mV      | 64.3 / 62.5 deg |

The margins are printed by the pm_bgr testbench as pm_vref_buf_deg and pm_vt_buf_deg. The VT
offset is the finite gain of a single stage whose output sits about 0.9 V above its diode side.
It is 0.4% of V' and moves the slope by the same amount.

With both buffers the delay testbench gives the figures below (schematic, R_T of 2701 um).

| corner | delay_us |
|---|---|
| tt        | 1.984 |
| slow_hot  | 2.290 |
| slow_cold | 2.267 |
| fast_hot  | 1.711 |
| fast_cold | 0.542, see Delay: TRIP_L lost on a coarse time step, section 3 |

Note that the kick is made in pac_sink. A bulk on VIN for the amplifier's input pair would make
it much smaller.
