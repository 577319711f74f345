pacslew function bench
*------------------------------------------------------------------------------
* function.sp   whole GPM through the Enable and VFLK sequence
*------------------------------------------------------------------------------
.include spice/pac_gpm.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
* VIN first, then VGH and VADD; later all down, VGH and VADD first with
* Enable low, then VIN
vvin    vin_s   0   pwl 0 0  10u {vdd}  210u {vdd}  212u 0  240u 0  250u {vdd}
rvin    vin_s   vin 0.5
cvin    vin     0   1u
vvgh    vgh_s   0   pwl 0 0  15u 0  25u {vgh}  212u {vgh}  215u 0  220u 0  225u {vgh}
rvgh    vgh_s   vgh 0.5
* charge-pump capacitor
cvgh    vgh     0   1u
vvadd   vadd_s  0   pwl 0 0  15u 0  25u {vadd}  212u {vadd}  215u 0  220u 0  225u {vadd}
rvadd   vadd_s  vadd 0.5
cvadd   vadd    0   1u

*------------------------------------------------------------------------------
* inputs through 1 kohm, 10 ns edges
*------------------------------------------------------------------------------
ven     en_s    0   pwl 0 0  30u 0  30.01u {vdd}  142.5u {vdd}  142.51u 0
+                       165u 0  165.01u {vdd}  205u {vdd}  205.01u 0  255u 0  255.01u {vdd}
ren     en_s    en  1k
* two full periods, a 1 us low pulse, a rise during the fall, a 40 ns high
* pulse during hold, a fall cut by Enable, and Enable rising with VFLK low
vvflk   vflk_s  0   pwl 0 {vdd}
+                       60u {vdd}  60.01u 0  70u 0  70.01u {vdd}
+                       80u {vdd}  80.01u 0  90u 0  90.01u {vdd}
+                       100u {vdd}  100.01u 0  101u 0  101.01u {vdd}
+                       110u {vdd}  110.01u 0  112.5u 0  112.51u {vdd}
+                       120u {vdd}  120.01u 0  125u 0  125.01u {vdd}  125.04u {vdd}  125.05u 0
+                       130u 0  130.01u {vdd}
+                       140u {vdd}  140.01u 0  195u 0  195.01u {vdd}
rvflk   vflk_s  vflk 1k

*------------------------------------------------------------------------------
* device under test and load
*------------------------------------------------------------------------------
xdut    vin vadd vgh 0 en vflk vghm  pac_gpm
cload   vghm    0   1n

.tran 2n 280u
.control
set num_threads=1
run

* expected VGHM levels, 0 GND, 1 VADD, 2 VGH
compose chk_t values 29u 55u 61.5u 66u 75u 81.5u 86u 95u 99u 103u 114u 124.5u
+ 126.5u 129.5u 135u 141.5u 162u 194u 200u 228u 235u 275u
compose chk_level values 0 2 2 1 2 2 1 2 2 2 2 1 2 1 2 2 0 1 2 0 0 2

* the fall after Enable rises with VFLK low starts from the first VGH level
let ready = vecmin(time + (1 - ((time ge 165u) and (v(vghm) gt v(vgh) - 0.3))))
let ready = ready + 0.2u
compose fall_from values 61.5u 81.5u 121.5u 126.5u $&ready
.endc
.include benches/meas/function.ctl
.include benches/meas/stress_function.ctl
.end
