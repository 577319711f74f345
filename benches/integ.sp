pacslew integ bench
*------------------------------------------------------------------------------
* integ.sp   integrator ramp and comparator, ideal bias
*------------------------------------------------------------------------------

* supply through its source impedance
vin     vin_s  0      {vdd}
rin     vin_s  vin    0.5
cin     vin    0      1u

* bias, ideal until the bandgap drives it
iref1   iref1  0      0.25u
vref    vref   0      0.6

* logic inputs through 1 kohm, 10 ns edges
vrun    run_s  0      pwl 0 0 1u 0 1.01u {vdd} 4u {vdd} 4.01u 0
rrun    run_s  run    1k
vcmp    cmp_s  0      pwl 0 0 1u 0 1.01u {vdd} 4u {vdd} 4.01u 0
rcmp    cmp_s  cmp_en 1k

xdut    vin 0 iref1 vref run cmp_en trip  pac_integ
* next stage, one logic gate input
xload   tripb trip vin 0 pac_integ_inv

.tran 2n 5u
.control
run
meas tran trun when v(run)=1.65 rise=1
meas tran ttrip when v(trip)=1.65 rise=1
let ramp_us = (ttrip - trun)*1e6
echo "ramp_us = $&ramp_us"
meas tran t06 when v(xdut.ramp)=0.6 rise=1
let cmp_ns = (ttrip - t06)*1e9
echo "cmp_ns = $&cmp_ns"
meas tran iq avg i(vin) from=4.5u to=5u
let iq_ua = -iq*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
