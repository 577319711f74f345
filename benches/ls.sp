pacslew ls bench
*------------------------------------------------------------------------------
* ls.sp   gate shifter and VGHC rail from power-up to switching
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
* VGH and VADD ramp over 10 us with VIN at 0, and VIN follows from 15 us
vvin   vin_s   0       pwl(0 0  15u 0  25u {vdd})
rvin   vin_s   vin     0.5
cvin   vin     0       1u
vvadd  vadd_s  0       pwl(0 0  10u {vadd})
rvadd  vadd_s  vadd    0.5
cvadd  vadd    0       1u
vvgh   vgh_s   0       pwl(0 0  10u {vgh})
rvgh   vgh_s   vgh     0.5
cvgh   vgh     0       1u

*------------------------------------------------------------------------------
* bias from pac_bgr
*------------------------------------------------------------------------------
* Enable rises at 40 us. The bandgap's other outputs feed the blocks that use
* them, held idle: the integrator in reset and the sink with its amplifier off.
ven    en_s    0       pwl(0 0  40u 0  40.01u {vdd})
ren    en_s    en      1k
xbgr   vin 0 en vref vt iref1 ib ibh rdy  pac_bgr
xinteg vin 0 iref1 vref idle idle trip vin  pac_integ
xsink  vin 0 vghm vadd vt ib idle idle done  pac_sink
ridle  idle    0       1k
cw_vref   vref    0     40f
cw_vt     vt      0     60f
cw_iref1  iref1   0     30f
cw_ib     ib      0     60f
cw_ibh    ibh     0     60f
cw_rdy    rdy     0     20f
cw_trip   trip    0     20f
cw_done   done    0     40f

*------------------------------------------------------------------------------
* logic inputs
*------------------------------------------------------------------------------
* Logic outputs follow VIN. zero holds VGHM at 0 V until 80 us; psw is high
* from 80 us to 100 us and from 104 us to 108 us.
bzero  zero_s  0       v = v(vin)*(time < 80u ? 1 : 0)
rzero  zero_s  zero    1k
vpsw   psw_s   0       pwl(0 0  80.01u 0  80.02u 1  100u 1  100.01u 0  104u 0  104.01u 1  108u 1  108.01u 0)
bpsw   psw_d   0       v = v(vin)*v(psw_s)
rpsw   psw_d   psw     1k
rhold  hold    0       1k

*------------------------------------------------------------------------------
* block and its load
*------------------------------------------------------------------------------
* block supply currents
vmls   vgh     vgh_ls  0
vmout  vgh     vgh_out 0
xls    vin 0 vgh_ls ibh psw gp vghc rail  pac_ls
xout   vgh_out vadd vghm 0 gp vghc rail hold zero  pac_out
cwgp   gp      0       100f
cwvghc vghc    0       100f
cwrail rail    0       60f
cload  vghm    0       1n
cwire  vghm    0       1p

.tran 2n 120u 0 20n

.control
run

*------------------------------------------------------------------------------
* measurement
*------------------------------------------------------------------------------
let drop = v(vgh) - v(vghc)
let drive = v(vgh) - v(gp)
let ivgh = -i(vvgh)*1e6
let ils = i(vmls)*1e6
let iout = i(vmout)*1e6

* power-up with VIN at 0
meas tran gp_ramp max drive from=0 to=80u
echo "gp_ramp_drop_v = $&gp_ramp"
meas tran vghc_half find v(vghc) at=5u
meas tran vgh_half find v(vgh) at=5u
let vghc_ramp_ratio = vghc_half/vgh_half
echo "vghc_ramp_ratio = $&vghc_ramp_ratio"
meas tran vghc_ramp_min min drop from=10u to=15u
meas tran vghc_ramp_max max drop from=10u to=15u
echo "vghc_ramp_min_v = $&vghc_ramp_min"
echo "vghc_ramp_max_v = $&vghc_ramp_max"

* shutdown with VIN up
meas tran vghc_shdn find drop at=39.9u
echo "vghc_shdn_v = $&vghc_shdn"
meas tran ivgh_shdn avg ivgh from=35u to=39.9u
echo "ivgh_shdn_ua = $&ivgh_shdn"
meas tran ils_shdn avg ils from=35u to=39.9u
meas tran iout_shdn avg iout from=35u to=39.9u
echo "ivgh_ls_shdn_ua = $&ils_shdn"
echo "ivgh_out_shdn_ua = $&iout_shdn"

* enabled, psw low then high
meas tran vghc_en find drop at=79.9u
echo "vghc_v = $&vghc_en"
meas tran vghc_final find v(vghc) at=79.9u
let vghc_error = abs(v(vghc) - vghc_final)
* last time VGHC stands more than 50 mV from its final level, or Enable's
* edge when it never does
let vghc_late = (vghc_error gt 0.05) and (time ge 40u) and (time le 79.9u)
let t_settle = vecmax(time*vghc_late)
if t_settle lt 40u
  let t_settle = 40u
end
let vghc_settle_us = (t_settle - 40u)*1e6
echo "vghc_settle_us = $&vghc_settle_us"
meas tran ivgh_en avg ivgh from=75u to=79.9u
echo "ivgh_ua = $&ivgh_en"
meas tran ivgh_on avg ivgh from=95u to=99.9u
echo "ivgh_on_ua = $&ivgh_on"
meas tran ils_en avg ils from=75u to=79.9u
meas tran ils_on avg ils from=95u to=99.9u
echo "ivgh_ls_ua = $&ils_en"
echo "ivgh_ls_on_ua = $&ils_on"
meas tran vghc_on find drop at=99.9u
echo "vghc_on_v = $&vghc_on"
meas tran gp_low find drive at=99.9u
echo "gp_drive_static_v = $&gp_low"
meas tran gp_min min drive from=80.1u to=100u
echo "gp_drive_v = $&gp_min"
meas tran gp_max max drive from=80.1u to=100u
echo "gp_drive_max_v = $&gp_max"

* GP edges of the second pulse
meas tran gp_hi find v(gp) at=103.9u
meas tran gp_lo find v(gp) at=107.9u
let gp_90 = gp_lo + 0.9*(gp_hi - gp_lo)
let gp_10 = gp_lo + 0.1*(gp_hi - gp_lo)
meas tran tf90 when v(gp)=$&gp_90 fall=1 td=104u
meas tran tf10 when v(gp)=$&gp_10 fall=1 td=104u
meas tran tr10 when v(gp)=$&gp_10 rise=1 td=108u
meas tran tr90 when v(gp)=$&gp_90 rise=1 td=108u
let gp_fall_ns = (tf10 - tf90)*1e9
let gp_rise_ns = (tr90 - tr10)*1e9
let gp_off_delay_ns = (tr90 - 108.005u)*1e9
echo "gp_fall_ns = $&gp_fall_ns"
echo "gp_rise_ns = $&gp_rise_ns"
echo "gp_off_delay_ns = $&gp_off_delay_ns"
.endc
.include build/stress_ls.ctl
.end
