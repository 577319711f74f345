pacslew out bench
*------------------------------------------------------------------------------
* out.sp   output switches through the GPM sequence
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
vvin   vin_s   0       {vdd}
rvin   vin_s   vin     0.5
cvin   vin     0       1u
vvadd  vadd_s  0       {vadd}
rvadd  vadd_s  vadd    0.5
cvadd  vadd    0       1u
vvgh   vgh_s   0       {vgh}
rvgh   vgh_s   vgh     0.5
cvgh   vgh     0       1u

*------------------------------------------------------------------------------
* bias from pac_bgr
*------------------------------------------------------------------------------
* Enable rises at 1 us and the bandgap is ready long before the sequence
* starts at 35 us. Enable falls at 62 us. The integrator is held in reset.
ven    en_s    0       pwl(0 0  1u 0  1.01u {vdd}  62u {vdd}  62.01u 0)
ren    en_s    en      1k
xbgr   vin 0 en vref vt iref1 ib ibh rdy  pac_bgr
xinteg vin 0 iref1 vref idle idle trip vin  pac_integ
ridle  idle    0       1k
cw_vref   vref    0     40f
cw_vt     vt      0     60f
cw_iref1  iref1   0     30f
cw_ib     ib      0     60f
cw_ibh    ibh     0     60f
cw_rdy    rdy     0     20f
cw_trip   trip    0     20f

*------------------------------------------------------------------------------
* logic inputs
*------------------------------------------------------------------------------
* off until 35 us, high, fall at 45 us, hold from 47 us, back at 55 us,
* off again from 60 us, and enable low from 62 us
vzero  zero_s  0       pwl(0 {vdd}  35u {vdd}  35.01u 0  60.03u 0  60.04u {vdd})
rzero  zero_s  zero    1k
vpsw   psw_s   0       pwl(0 0  35.02u 0  35.03u {vdd}  45u {vdd}  45.01u 0  55.02u 0  55.03u {vdd}  60u {vdd}  60.01u 0)
rpsw   psw_s   psw     1k
vhold  hold_s  0       pwl(0 0  47u 0  47.01u {vdd}  55u {vdd}  55.01u 0)
rhold  hold_s  hold    1k

*------------------------------------------------------------------------------
* sink and test load
*------------------------------------------------------------------------------
* pac_sink discharges VGHM from 45.03 us. Its amplifier starts 2 us before.
* The control section ends SINK and AMP_EN when DONE rises, as pac_logic
* would, through the dc level of vstop.
vamp   amp_p   0       pwl(0 0  43u 0  43.01u {vdd}  47u {vdd}  47.01u 0)
vsnk   snk_p   0       pwl(0 0  45.03u 0  45.04u {vdd}  47u {vdd}  47.01u 0)
vstop  stop    0       dc 1
bamp   amp_s   0       v = v(amp_p)*v(stop)
bsnk   snk_s   0       v = v(snk_p)*v(stop)
ramp   amp_s   amp_en  1k
rsnk   snk_s   sink    1k
xsink  vin 0 vghm vadd vt ib amp_en sink done  pac_sink
cw_amp    amp_en  0     40f
cw_sink   sink    0     40f
cw_done   done    0     40f
* 1 mA drawn through M_H from 48 us to 49 us
itst   vghm    0       pwl(0 0  48u 0  48.01u 1m  49u 1m  49.01u 0)

*------------------------------------------------------------------------------
* blocks and load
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

.tran 1n 70u 0 10n

.control
* SINK and AMP_EN end at DONE
stop when time > 45u
run
delete all
let half = v(vin)[length(v(vin)) - 1]/2
stop when v(done) > $&half
resume
alter vstop dc = 0
delete all
resume

*------------------------------------------------------------------------------
* measurement
*------------------------------------------------------------------------------
let drive = v(vgh) - v(gp)
meas tran drive_a min drive from=35.1u to=45u
meas tran drive_b min drive from=55.1u to=60u
let gp_drive_v = drive_a
if drive_b < drive_a
  let gp_drive_v = drive_b
end
echo "gp_drive_v = $&gp_drive_v"
meas tran drive_max max drive from=35.1u to=60u
echo "gp_drive_max_v = $&drive_max"
meas tran vghc_before find v(vghc) at=54.9u
meas tran vghc_peak max v(vghc) from=55u to=56u
let vghc_kick_v = vghc_peak - vghc_before
echo "vghc_kick_v = $&vghc_kick_v"
let gp_over = v(gp) - v(vghc)
meas tran gp_over_max max gp_over from=55.05u to=56u
echo "gp_above_vghc_v = $&gp_over_max"

meas tran vghc_on find v(vghc) at=44.9u
meas tran vgh_on find v(vgh) at=44.9u
let vghc_v = vgh_on - vghc_on
echo "vghc_v = $&vghc_v"

* rise.ctl runs after this block, from 55 us with VGHM at VADD
let meas_from = 55u

meas tran vgh_first find v(vgh) at=35u
let first90 = 0.9*vgh_first
meas tran t_first when v(vghm)=$&first90 rise=1 td=35u
let rise_first_ns = (t_first - 35.03u)*1e9
echo "rise_from_zero_ns = $&rise_first_ns"

let hold_drop = v(vadd) - v(vghm)
meas tran vdrop_idle find hold_drop at=47.9u
meas tran vdrop_load find hold_drop at=48.9u
let mh_ohm = (vdrop_load - vdrop_idle)/1m
echo "mh_ohm = $&mh_ohm"
meas tran vghm_hold_min min v(vghm) from=46u to=47.9u
meas tran vadd_hold find v(vadd) at=47.9u
let undershoot_v = vadd_hold - vghm_hold_min
echo "undershoot_v = $&undershoot_v"

* on once the gate is 2.5 V above VADD
meas tran vadd_on find v(vadd) at=46.9u
let hgate_on_level = vadd_on + 2.5
meas tran t_hon when v(xout.hgate)=$&hgate_on_level rise=1 td=47u
let mh_on_ns = (t_hon - 47.005u)*1e9
echo "mh_on_ns = $&mh_on_ns"
meas tran vadd_back find v(vadd) at=54.9u
let hoff_level = vadd_back + 1
meas tran t_hoff when v(xout.hgate)=$&hoff_level fall=1 td=55u
let mh_off_ns = (t_hoff - 55.005u)*1e9
echo "mh_off_ns = $&mh_off_ns"
let hgate_over_vghm = v(xout.hgate) - v(vghm)
meas tran hgate_over max hgate_over_vghm from=47u to=55u
echo "hgate_above_vghm_v = $&hgate_over"

meas tran t_zero when v(vghm)=0.1 fall=1 td=60u
let mz_us = (t_zero - 60.035u)*1e6
echo "mz_us = $&mz_us"

let ivgh = -i(vvgh)*1e6
meas tran ivgh_off avg ivgh from=33u to=34.9u
meas tran ivgh_high avg ivgh from=42u to=44.9u
meas tran ivgh_hold avg ivgh from=53u to=54.9u
echo "ivgh_off_ua = $&ivgh_off"
echo "ivgh_high_ua = $&ivgh_high"
echo "ivgh_hold_ua = $&ivgh_hold"
let ihold_ua = ivgh_hold - ivgh_off
echo "ihold_ua = $&ihold_ua"
let ils = i(vmls)*1e6
let iout = i(vmout)*1e6
meas tran ils_off avg ils from=33u to=34.9u
meas tran ils_high avg ils from=42u to=44.9u
meas tran iout_off avg iout from=33u to=34.9u
meas tran iout_hold avg iout from=53u to=54.9u
echo "ivgh_ls_off_ua = $&ils_off"
echo "ivgh_ls_high_ua = $&ils_high"
echo "ivgh_out_off_ua = $&iout_off"
echo "ivgh_out_hold_ua = $&iout_hold"
let iadd = -i(vvadd)*1e6
meas tran iadd_hold avg iadd from=53u to=54.9u
echo "ivadd_hold_ua = $&iadd_hold"

meas tran gp_enoff min v(gp) from=66u to=70u
meas tran vgh_enoff find v(vgh) at=69.9u
let gp_off_drop_v = vgh_enoff - gp_enoff
echo "gp_off_drop_v = $&gp_off_drop_v"
.endc
.include build/stress_out.ctl

.include benches/meas/rise.ctl
.end
