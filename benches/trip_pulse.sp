pacslew trip pulse bench
*------------------------------------------------------------------------------
* trip_pulse.sp   short VFLK-high pulse just after TRIP, then a delay
*------------------------------------------------------------------------------
* The first run finds TRIP. The second places a 40 ns VFLK-high pulse 10 ns
* after it at 50%, and the delay is taken from that pulse's falling edge.
.param t_gh = 0
.param t_pulse = 50u
.include benches/common/top.inc
.save v(vin) v(vgh) v(vadd) v(en) v(vflk) v(vghm) v(xdut.trip)

*------------------------------------------------------------------------------
* inputs through 1 kohm, 10 ns edges
*------------------------------------------------------------------------------
ven     en_s    0     pwl 0 0  12u 0  12.01u {vdd}
ren     en_s    en    1k
vvflk   vflk_s  0     pwl 0 {vdd}  35u {vdd}  35.01u 0  {t_pulse} 0  {t_pulse+10n} {vdd}
+                         {t_pulse+40n} {vdd}  {t_pulse+50n} 0
rvflk   vflk_s  vflk  1k

.tran 5n 38u
.control
run
meas tran tp_vdd max v(vin)
let tp_half = tp_vdd/2
meas tran tp_trip when v(xdut.trip)=$&tp_half rise=1 td=35u
let tp_edge = tp_trip + 5n
let trip_us = (tp_trip - 35.005u)*1e6
* shell variables outlive the first run's plot
set pulse_at = $&tp_edge
set trip_at = $&trip_us
alterparam t_pulse = $pulse_at
reset
tran 5n 42u
let meas_from = $pulse_at + 20n
let trip_us = $trip_at
echo "trip_us = $&trip_us"
.endc
.include benches/meas/delay.ctl
.end
