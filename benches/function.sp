pacslew function bench
*------------------------------------------------------------------------------
* function.sp   whole GPM through the Enable and VFLK sequence
*------------------------------------------------------------------------------
.include spice/pac_gpm.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
* VIN first, then VGH and VADD with Enable already high; later all down with
* Enable low, and back up VGH and VADD first, then VIN
vvin    vin_s   0   pwl 0 0  10u {vdd}  190u {vdd}  192u 0  210u 0  220u {vdd}
rvin    vin_s   vin 0.5
cvin    vin     0   1u
vvgh    vgh_s   0   pwl 0 0  12u 0  20u {vgh}  192u {vgh}  195u 0  198u 0  203u {vgh}
rvgh    vgh_s   vgh 0.5
* charge-pump capacitor
cvgh    vgh     0   1u
vvadd   vadd_s  0   pwl 0 0  12u 0  20u {vadd}  192u {vadd}  195u 0  198u 0  203u {vadd}
rvadd   vadd_s  vadd 0.5
cvadd   vadd    0   1u

*------------------------------------------------------------------------------
* inputs through 1 kohm, 10 ns edges
*------------------------------------------------------------------------------
ven     en_s    0   pwl 0 0  11u 0  11.01u {vdd}  122.5u {vdd}  122.51u 0
+                       145u 0  145.01u {vdd}  178u {vdd}  178.01u 0  225u 0  225.01u {vdd}
ren     en_s    en  1k
* two full periods, a 1 us low pulse, a rise during the fall, a 40 ns high
* pulse during hold, a fall cut by Enable, Enable rising with VFLK low, and
* a period with a 40 ns high pulse just after TRIP
vvflk   vflk_p  0   pwl 0 {vdd}
+                       40u {vdd}  40.01u 0  50u 0  50.01u {vdd}
+                       60u {vdd}  60.01u 0  70u 0  70.01u {vdd}
+                       80u {vdd}  80.01u 0  81u 0  81.01u {vdd}
+                       90u {vdd}  90.01u 0  92.5u 0  92.51u {vdd}
+                       100u {vdd}  100.01u 0  105u 0  105.01u {vdd}  105.04u {vdd}  105.05u 0
+                       110u 0  110.01u {vdd}
+                       120u {vdd}  120.01u 0  175u 0  175.01u {vdd}
+                       252u {vdd}  252.01u 0  264u 0  264.01u {vdd}
rvflk   vflk_s  vflk 1k

* The pulse after TRIP rides on VFLK's low level. The control section sets
* arm to 1 at the first step past TRIP's rise after 252.5 us. held then
* charges in 10 ns, and its copies 2 ns and 42 ns later bound the pulse, which
* then crosses 50% about 10 ns after TRIP.
varm    arm     0   dc 0
bheld   0       held  i = ((v(arm) > 0.5) && (v(held) < 1)) ? 100u : 0
cheld   held    0   1p
bcopy   copy    0   v = v(held)
tpulse_on   copy  0  pulse_on   0  z0=50 td=2n
rpulse_on   pulse_on   0  50
tpulse_off  copy  0  pulse_off  0  z0=50 td=42n
rpulse_off  pulse_off  0  50
bpulse  vflk_s  vflk_p  v = {vdd}*max(0, min(1, v(pulse_on) - v(pulse_off)))

*------------------------------------------------------------------------------
* device under test and load
*------------------------------------------------------------------------------
xdut    vin vadd vgh 0 en vflk vghm  pac_gpm
cload   vghm    0   1n

.tran 5n 270u
.control
set num_threads=1
stop when time > 252.5u
run
delete all
let fn_arm = v(vin)[length(v(vin)) - 1]/2
stop when v(xdut.trip) > $&fn_arm
resume
alter varm dc = 1
delete all
resume

* expected VGHM levels, 0 GND, 1 VADD, 2 VGH
* A level 1.2 us after a VFLK falling edge is still VGH, since the delay's
* own row holds it above 1.5 us.
compose chk_t values 38u 41.2u 46u 55u 61.2u 66u 75u 79u 83u 94u 104.5u
+ 106.2u 109.5u 115u 121.2u 140u 172u 177.5u 189u 200u 208u 218u 248u
+ 253.2u 255.2u 262u 268u
compose chk_level values 2 2 1 2 2 1 2 2 2 2 1 2 1 2 2 0 1 2 0 0 0 0 2 2 2 1 2

* the fall after Enable rises with VFLK low starts from the first VGH level
let ready = vecmin(time + (1 - ((time ge 145u) and (v(vghm) gt v(vgh) - 0.3))))
let ready = ready + 0.2u
compose fall_from values 41.2u 61.2u 101.2u 106.2u $&ready 255.3u

* the pulse after TRIP, for the record
let fn_half = v(vin)[length(v(vin)) - 1]/2
meas tran fn_trip when v(xdut.trip)=$&fn_half rise=1 td=252.5u
meas tran fn_pulse when v(vflk)=$&fn_half rise=1 td=252.5u
meas tran fn_pulse_end when v(vflk)=$&fn_half fall=1 td=252.5u
let trip_pulse_after_ns = (fn_pulse - fn_trip)*1e9
let trip_pulse_width_ns = (fn_pulse_end - fn_pulse)*1e9
echo "trip_pulse_after_ns = $&trip_pulse_after_ns"
echo "trip_pulse_width_ns = $&trip_pulse_width_ns"

* falling edges after microseconds of quiet
compose vref_from values 40u 60u 80u 90u 100u 120u
.endc
.include benches/meas/function.ctl
.include benches/meas/hold.ctl
.include benches/meas/vref_kick.ctl
.include build/stress_function.ctl
.end
