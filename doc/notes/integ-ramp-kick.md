# pac_integ: ramp kick at comparator turn-on

## 1 Failure

With RUN and CMP_EN rising together, the ramp's linear part extrapolated back to RUN's edge
stood at 38 mV at tt (6.4% of VREF) and 77 mV at fast_hot (13%), and the kick shortened the delay
at fast_hot by 12%. The integ testbench on the design before this change gave a ramp of 1.854 us
at tt against the 2.003 us that its own slope (0.2995 V/us) gives.

## 2 Cause

When the tail turns on, the ramp-side input device goes from off to a full channel. Its channel
charge, about 0.14 pC, is drawn through its gate from C_E. The drains of the pair also rise by
about 1.3 V through the cascodes. The 200 um2 input devices are sized for offset, so the charge
cannot be made small enough by area alone.

## 3 Fix

The ramp-side gate (SENSE) is held on GND by a small NMOS while the comparator turns on, and is
joined to the ramp by an NMOS pass switch about 100 ns later (60 ns to 170 ns over the corners,
timed by a long PMOS into a 6 um MIM). The pull-down lets go before the pass switch closes. The
kick then goes to GND, and C_E only gives SENSE its share of the first 30 mV.

The switch alone was not enough. The load mirror (3 um by 8 um) held NA near 1.7 V, so the pair's
drains sat only 20 mV below the tail and the ramp-side device ran in triode. The tail then could
not follow the ramp, the device's gate charge changed along the ramp, and the ramp's first half
bent. The attempts below were run on a scratch deck with pac_integ alone, ideal 1 uA and 0.6 V
bias and the figure of benches/meas/ramp_kick.ctl. That deck is not kept.

| attempt | tt | fast_hot | fast_cold | slow_cold | slow_hot | comparator delay at tt |
|---|---|---|---|---|---|---|
| switch, load mirror 3/8           | -0.09% |        | -1.37% | -1.40% | -0.18% | |
| switch, cascodes 24/0.5            | -1.15% | 0.97%  | -0.76% | -0.27% | -0.19% | |
| switch, load mirror 12/4           | 0.12%  | -0.18% | 0.26%  | 0.16%  | -0.33% | 38.5 ns |
| switch, load mirror 8/2            | 0.13%  | -0.04% |        | 0.16%  | -0.27% | 26.4 ns |
| no switch, load mirror 8/2         | 3.75%  | 5.31%  |        | 2.63%  |        | |

The load mirror is now 8 um by 2 um, which puts NA near 1.1 V. With the switch the figure no
longer depends on the switch's timing (0.115% to 0.123% at tt for 50 ns to 310 ns). The integ
testbench (schematic, pac_bgr, pac_logic, pac_sink and pac_ls around the block) then gives the
figures below.

| corner | ramp_kick_pct | cmp_delay_ns | trip_level_mv |
|---|---|---|---|
| tt        | 0.116  | 29.0 | 7.2 |
| fast_cold | 0.231  | 22.5 | 6.6 |
| fast_hot  | -0.018 | 24.0 | 6.3 |
| slow_cold | 0.147  | 33.9 | 7.9 |
| slow_hot  | -0.213 | 36.2 | 7.4 |

## 4 C_E re-centred

Without the kick the delay testbench (schematic, C_E 39.7 um a side) gave 1.778 us at fast_cold
to 2.377 us at slow_hot, and 2.073 us at tt. C_E was cut to 38.8 um (1.700 us to 2.267 us) and
then set to 39.0 um, which gives the figures below, centred on 2.0 us on the schematic. C_E was
later set again on the extracted layout (pac_integ: delay and comparator after extraction).

| corner | delay_us |
|---|---|
| tt        | 1.991 |
| fast_cold | 1.711 |
| fast_hot  | 1.746 |
| slow_cold | 2.257 |
| slow_hot  | 2.288 |
