pacslew integ bench
*------------------------------------------------------------------------------
* integ.sp   integrator ramp, comparator and idle current
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* supply
*------------------------------------------------------------------------------
* The block's current is read at its own pin. The source current behind
* 0.5 ohm and 1 uF lags the load by 0.5 us and reads several uA too high for
* a microsecond after the comparator turns off.
vin     vin_s   0       {vdd}
rin     vin_s   vin     0.5
cin     vin     0       1u
vsense  vin     vin_dut 0

*------------------------------------------------------------------------------
* bias stand-ins for pac_bgr
*------------------------------------------------------------------------------
* IREF1 is an ideal 1.0 uA sink and VREF an ideal 0.6 V source. A second
* copy of the block sees VREF behind 1.2 Mohm, the resistance of the bandgap
* core's VREF node (R3 against both R5 halves), to show what the comparator's
* input pair does to an unbuffered VREF.
iref1   iref1   0       1u
vref    vref    0       0.6
iref1r  iref1r  0       1u
vref_s  vref_0  0       0.6
rvref   vref_0  vrefr   1.2meg

* route loads as in pac_gpm
cw_iref1  iref1   0     30f
cw_trip   trip    0     20f
cw_vrefr  vrefr   0     40f
cw_irefr  iref1r  0     30f
cw_tripr  tripr   0     20f

*------------------------------------------------------------------------------
* logic inputs through 1 kohm, 10 ns edges
*------------------------------------------------------------------------------
* reset, a ramp with the comparator on, reset, then a ramp with it off
vrun    run_s   0       pwl 0 0  1u 0  1.01u {vdd}  3.4u {vdd}  3.41u 0  4.4u 0  4.41u {vdd}
rrun    run_s   run     1k
rrunr   run_s   runr    1k
vcmp    cmp_s   0       pwl 0 0  1u 0  1.01u {vdd}  3.4u {vdd}  3.41u 0
rcmp    cmp_s   cmp_en  1k
rcmpr   cmp_s   cmp_enr 1k
cw_run    run     0     20f
cw_cmp    cmp_en  0     20f
cw_runr   runr    0     20f
cw_cmpr   cmp_enr 0     20f

*------------------------------------------------------------------------------
* device under test and load
*------------------------------------------------------------------------------
xdut    vin_dut 0 iref1 vref run cmp_en trip  pac_integ
xdutr   vin 0 iref1r vrefr runr cmp_enr tripr  pac_integ
* next stage, one logic gate input
xload   tripb   trip    vin     0       pac_integ_inv
xloadr  triprb  tripr   vin     0       pac_integ_inv

.tran 1n 5.2u
.control
run

*------------------------------------------------------------------------------
* ramp and comparator
*------------------------------------------------------------------------------
meas tran v_supply find v(vin) at=0.5u
let half = v_supply/2
meas tran t_run  when v(run)=$&half rise=1
meas tran t_vref when v(xdut.ramp)=0.6 rise=1
meas tran t_trip when v(trip)=$&half rise=1
let ramp_us = (t_vref - t_run)*1e6
let cmp_delay_ns = (t_trip - t_vref)*1e9

* TRIP before the crossing would end the delay early
meas tran trip_early_v max v(trip) from=1u to=2.5u

* OUT1 released after the start-up hold
meas tran t_hold when v(xdut.holdb)=$&half fall=1
let hold_ns = (t_hold - t_run)*1e9

* K1 gate disturbance while the comparator turns on
meas tran iref1_0 find v(iref1) at=0.9u
meas tran iref1_hi max v(iref1) from=1u to=2.5u
meas tran iref1_lo min v(iref1) from=1u to=2.5u
let iref1_up_mv = (iref1_hi - iref1_0)*1e3
let iref1_down_mv = (iref1_0 - iref1_lo)*1e3

meas tran v_a find v(xdut.ramp) at=1.8u
meas tran v_b find v(xdut.ramp) at=2.6u
let slope_v_per_us = (v_b - v_a)/0.8

* copy on the undriven VREF
meas tran t_vrefr when v(xdutr.ramp)=0.6 rise=1
meas tran t_tripr when v(tripr)=$&half rise=1
let cmp_delay_rvref_ns = (t_tripr - t_vrefr)*1e9
meas tran vrefr_cross find v(vrefr) at=$&t_vrefr
let vref_err_rvref_mv = (vrefr_cross - 0.6)*1e3

*------------------------------------------------------------------------------
* currents
*------------------------------------------------------------------------------
meas tran i_idle avg i(vsense) from=0.5u to=1u
meas tran i_reset avg i(vsense) from=3.9u to=4.4u
meas tran i_run avg i(vsense) from=4.7u to=5.2u
meas tran i_on avg i(vsense) from=1.8u to=2.6u
let idle_ua = i_idle*1e6
let idle_reset_ua = i_reset*1e6
let idle_run_ua = i_run*1e6
let cmp_on_ua = (i_on - i_run)*1e6

echo "ramp_us = $&ramp_us"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "idle_ua = $&idle_ua"
echo "idle_reset_ua = $&idle_reset_ua"
echo "idle_run_ua = $&idle_run_ua"
echo "cmp_on_ua = $&cmp_on_ua"
echo "slope_v_per_us = $&slope_v_per_us"
echo "trip_early_v = $&trip_early_v"
echo "hold_ns = $&hold_ns"
echo "iref1_up_mv = $&iref1_up_mv"
echo "iref1_down_mv = $&iref1_down_mv"
echo "cmp_delay_rvref_ns = $&cmp_delay_rvref_ns"
echo "vref_err_rvref_mv = $&vref_err_rvref_mv"
.endc
.end
