pacslew out bench
*------------------------------------------------------------------------------
* out.sp   gate shifter and output switches through one cycle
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
* Ideal stand-in for pac_bgr's IBH = VREF/R_H, with R_H on the same poly
* segment as the shifter's ratio. Off until 20 us (shutdown).
vref   vref    0       pwl(0 0  20u 0  20.1u 0.6)
vmrh   vref    rh0     0
xrh1   rh0     rh1     0     sky130_fd_pr__res_high_po_0p35  l=322
xrh2   rh1     0       0     sky130_fd_pr__res_high_po_0p35  l=322
fibh   ibh     0       vmrh  1

*------------------------------------------------------------------------------
* logic inputs
*------------------------------------------------------------------------------
vzero  zero_s  0       pwl(0 {vdd}  50u {vdd}  50.01u 0)
rzero  zero_s  zero    1k
vpsw   psw_s   0       pwl(0 0  50.03u 0  50.04u {vdd}  80u {vdd}  80.01u 0  90.02u 0  90.03u {vdd})
rpsw   psw_s   psw     1k
vhold  hold_s  0       pwl(0 0  80.03u 0  80.04u {vdd}  90u {vdd}  90.01u 0)
rhold  hold_s  hold    1k

*------------------------------------------------------------------------------
* blocks and load
*------------------------------------------------------------------------------
xls    vin 0 vgh ibh psw gp vghc  pac_ls
xout   vgh vadd vghm 0 gp vghc hold zero  pac_out
cload  vghm    0       1n

.tran 1n 100u 0 20n

.control
save v(vgh) v(vadd) v(vin) v(gp) v(vghc) v(vghm) v(psw) v(xout.mid) v(xout.hgate)
+ i(vvgh) i(vvadd) i(vvin)
run

*------------------------------------------------------------------------------
* measurement
*------------------------------------------------------------------------------
let drive = v(vgh) - v(gp)
meas tran drive1 min drive from=60u to=80u
meas tran drive2 min drive from=95u to=100u
let gp_on_drive = drive1
if drive2 < drive1
  let gp_on_drive = drive2
end
echo "gp_on_drive_v = $&gp_on_drive"

meas tran gp_high1 find v(gp) at=50u
meas tran gp_low1 find v(gp) at=79u
let gp_90a = gp_high1 - 0.1*(gp_high1 - gp_low1)
let gp_10a = gp_low1 + 0.1*(gp_high1 - gp_low1)
meas tran tf90a when v(gp)=$&gp_90a fall=1 td=50u
meas tran tf10a when v(gp)=$&gp_10a fall=1 td=50u
meas tran gp_high2 find v(gp) at=90u
meas tran gp_low2 find v(gp) at=99u
let gp_90b = gp_high2 - 0.1*(gp_high2 - gp_low2)
let gp_10b = gp_low2 + 0.1*(gp_high2 - gp_low2)
meas tran tf90b when v(gp)=$&gp_90b fall=1 td=90u
meas tran tf10b when v(gp)=$&gp_10b fall=1 td=90u
let gp_edge = (tf10a - tf90a)*1e9
if (tf10b - tf90b)*1e9 > gp_edge
  let gp_edge = (tf10b - tf90b)*1e9
end
echo "gp_edge_ns = $&gp_edge"

meas tran vgh_on find v(vgh) at=79u
meas tran vghc_on find v(vghc) at=79u
let vghc_drop = vgh_on - vghc_on
echo "vghc_drop_v = $&vghc_drop"

let ivgh = -i(vvgh)*1e6
meas tran ivgh_avg avg ivgh from=75u to=79.5u
echo "ivgh_ua = $&ivgh_avg"

let isupply = -(i(vvgh) + i(vvadd) + i(vvin))*1e6
meas tran ishdn_avg avg isupply from=15u to=19.5u
echo "ishdn_ua = $&ishdn_avg"

* gate against the nearer of source and drain: min(a, b) = (a + b - |a - b|)/2
let mp_gs = abs(v(gp) - v(vgh))
let mp_gd = abs(v(gp) - v(xout.mid))
let mp_vg = (mp_gs + mp_gd - abs(mp_gs - mp_gd))/2
let mpc_gs = abs(v(vghc) - v(xout.mid))
let mpc_gd = abs(v(vghc) - v(vghm))
let mpc_vg = (mpc_gs + mpc_gd - abs(mpc_gs - mpc_gd))/2
let mh_gs = abs(v(xout.hgate) - v(vadd))
let mh_gd = abs(v(xout.hgate) - v(vghm))
let mh_vg = (mh_gs + mh_gd - abs(mh_gs - mh_gd))/2
meas tran vg_max_mp max mp_vg
meas tran vg_max_mpc max mpc_vg
meas tran vg_max_mh max mh_vg
echo "vg_max_mp_v = $&vg_max_mp"
echo "vg_max_mpc_v = $&vg_max_mpc"
echo "vg_max_mh_v = $&vg_max_mh"
.endc
.end
