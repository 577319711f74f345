# pac_integ: TRIP pulse at turn-on

## 1 Failure

With the larger input pair, TRIP pulsed high about 60 ns after CMP_EN, long before the
crossing. The load mirror's gate (NA) starts at GND and charges slowly, so the first current of the
pair reached the output node unopposed and lifted it past the second stage's threshold. Such a
pulse would set TRIP_L in pac_logic and end the delay at once.

## 2 Fix

The output node is held on GND for about 300 ns after CMP_EN (163 ns to 535 ns over the
corners), by an NMOS whose gate follows a MIM charged through a long PMOS switch. The load mirror
has settled well before that, and the ramp crosses VREF no earlier than 1.6 us. The testbench
prints the highest TRIP level between CMP_EN and 2.5 us (trip_early_v), which stays under 1 mV.
