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
* bias
*------------------------------------------------------------------------------
* IBH sink as in pac_bgr: R_H on the shifter's 301 um segment, a VIN-gated
* cascode, and a current-controlled source standing in for the V-to-I
* amplifier.
vref   vref    0       pwl(0 0.6  32u 0.6  32.1u 0)
vmrh   vref    rh0     0
xrh1   rh0     rh1     0     sky130_fd_pr__res_high_po_0p35  l=301
xrh2   rh1     0       0     sky130_fd_pr__res_high_po_0p35  l=301
fibh   ibh_c   0       vmrh  1
xibh   ibh     vin     ibh_c 0  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

*------------------------------------------------------------------------------
* logic inputs
*------------------------------------------------------------------------------
* off until 5 us, high, fall at 15 us, hold from 17 us, back at 25 us,
* off again from 30 us, and enable low from 32 us
vzero  zero_s  0       pwl(0 {vdd}  5u {vdd}  5.01u 0  30.03u 0  30.04u {vdd})
rzero  zero_s  zero    1k
vpsw   psw_s   0       pwl(0 0  5.02u 0  5.03u {vdd}  15u {vdd}  15.01u 0  25.02u 0  25.03u {vdd}  30u {vdd}  30.01u 0)
rpsw   psw_s   psw     1k
vhold  hold_s  0       pwl(0 0  17u 0  17.01u {vdd}  25u {vdd}  25.01u 0)
rhold  hold_s  hold    1k

*------------------------------------------------------------------------------
* sink and test load
*------------------------------------------------------------------------------
* 5 mA discharge from 15.03 us, fading out 0.15 V above VADD as the sink's
* DONE stop would
vsnk   snk     0       pwl(0 0  15.03u 0  15.04u 1  17u 1  17.01u 0)
bsink  vghm    0       i = 5m*v(snk)*max(0, min(1, (v(vghm) - v(vadd) - 0.15)/0.1))
* 1 mA drawn through M_H from 18 us to 19 us
vtst   tst     0       pwl(0 0  18u 0  18.01u 1  19u 1  19.01u 0)
btst   vghm    0       i = 1m*v(tst)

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

.tran 1n 40u 0 10n

.control
run

*------------------------------------------------------------------------------
* measurement
*------------------------------------------------------------------------------
let drive = v(vgh) - v(gp)
meas tran drive_a min drive from=5.1u to=15u
meas tran drive_b min drive from=25.1u to=30u
let gp_drive_v = drive_a
if drive_b < drive_a
  let gp_drive_v = drive_b
end
echo "gp_drive_v = $&gp_drive_v"
meas tran drive_max max drive from=5.1u to=30u
echo "gp_drive_max_v = $&drive_max"
meas tran vghc_before find v(vghc) at=24.9u
meas tran vghc_peak max v(vghc) from=25u to=26u
let vghc_kick_v = vghc_peak - vghc_before
echo "vghc_kick_v = $&vghc_kick_v"
let gp_over = v(gp) - v(vghc)
meas tran gp_over_max max gp_over from=25.05u to=26u
echo "gp_above_vghc_v = $&gp_over_max"

meas tran vghc_on find v(vghc) at=14.9u
meas tran vgh_on find v(vgh) at=14.9u
let vghc_v = vgh_on - vghc_on
echo "vghc_v = $&vghc_v"

* rise.ctl runs after this block, from 25 us with VGHM at VADD
let meas_from = 25u

meas tran vgh_first find v(vgh) at=5u
let first90 = 0.9*vgh_first
meas tran t_first when v(vghm)=$&first90 rise=1 td=5u
let rise_first_ns = (t_first - 5.03u)*1e9
echo "rise_from_zero_ns = $&rise_first_ns"

let hold_drop = v(vadd) - v(vghm)
meas tran vdrop_idle find hold_drop at=17.9u
meas tran vdrop_load find hold_drop at=18.9u
let mh_ohm = (vdrop_load - vdrop_idle)/1m
echo "mh_ohm = $&mh_ohm"
meas tran vghm_hold_min min v(vghm) from=16u to=17.9u
meas tran vadd_hold find v(vadd) at=17.9u
let undershoot_v = vadd_hold - vghm_hold_min
echo "undershoot_v = $&undershoot_v"

* on once the gate is 2.5 V above VADD
meas tran vadd_on find v(vadd) at=16.9u
let hgate_on_level = vadd_on + 2.5
meas tran t_hon when v(xout.hgate)=$&hgate_on_level rise=1 td=17u
let mh_on_ns = (t_hon - 17.005u)*1e9
echo "mh_on_ns = $&mh_on_ns"
meas tran vadd_back find v(vadd) at=24.9u
let hoff_level = vadd_back + 1
meas tran t_hoff when v(xout.hgate)=$&hoff_level fall=1 td=25u
let mh_off_ns = (t_hoff - 25.005u)*1e9
echo "mh_off_ns = $&mh_off_ns"
let hgate_over_vghm = v(xout.hgate) - v(vghm)
meas tran hgate_over max hgate_over_vghm from=17u to=25u
echo "hgate_above_vghm_v = $&hgate_over"

meas tran t_zero when v(vghm)=0.1 fall=1 td=30u
let mz_us = (t_zero - 30.035u)*1e6
echo "mz_us = $&mz_us"

let ivgh = -i(vvgh)*1e6
meas tran ivgh_off avg ivgh from=3u to=4.9u
meas tran ivgh_high avg ivgh from=12u to=14.9u
meas tran ivgh_hold avg ivgh from=23u to=24.9u
echo "ivgh_off_ua = $&ivgh_off"
echo "ivgh_high_ua = $&ivgh_high"
echo "ivgh_hold_ua = $&ivgh_hold"
let ihold_ua = ivgh_hold - ivgh_off
echo "ihold_ua = $&ihold_ua"
let ils = i(vmls)*1e6
let iout = i(vmout)*1e6
meas tran ils_off avg ils from=3u to=4.9u
meas tran ils_high avg ils from=12u to=14.9u
meas tran iout_off avg iout from=3u to=4.9u
meas tran iout_hold avg iout from=23u to=24.9u
echo "ivgh_ls_off_ua = $&ils_off"
echo "ivgh_ls_high_ua = $&ils_high"
echo "ivgh_out_off_ua = $&iout_off"
echo "ivgh_out_hold_ua = $&iout_hold"
let iadd = -i(vvadd)*1e6
meas tran iadd_hold avg iadd from=23u to=24.9u
echo "ivadd_hold_ua = $&iadd_hold"

meas tran gp_enoff min v(gp) from=36u to=40u
meas tran vgh_enoff find v(vgh) at=39.9u
let gp_off_drop_v = vgh_enoff - gp_enoff
echo "gp_off_drop_v = $&gp_off_drop_v"
.endc
.include build/stress_out.ctl

.include benches/meas/rise.ctl
.end
