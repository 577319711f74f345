pacslew sink bench
*------------------------------------------------------------------------------
* sink.sp   discharge slope, DONE trip and idle current
*------------------------------------------------------------------------------

* SINK ends at DONE in the control section; tfall only bounds a sink whose
* DONE never comes
.param tfall = {3.05u + (vgh - vadd)*0.4u}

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
* Each sink copy takes VT and IB from a pac_bgr of its own, whose other
* outputs run into an idle pac_integ and pac_ls.
.subckt sink_bias vin vgh vt ib psw gp vghc rail
ren    vin     en      1k
rrun   0       run     1k
rcmp   0       cmp_en  1k
xbgr   vin  0  en  vref  vt  iref1  ib  ibh  rdy      pac_bgr
xinteg vin  0  iref1  vref  run  cmp_en  trip trip_reset      pac_integ
rtres  vin     trip_reset  1k
xls    vin  0  vgh  ibh  psw  gp  vghc rail             pac_ls
cw_vt  vt      0       60f
cw_ib  ib      0       60f
.ends sink_bias
xbias  vin  vgh  vt   ib   psw   gp   vghc   rail   sink_bias
xbias2 vin  vgh  vt2  ib2  psw2  gp2  vghc2  rail2  sink_bias
rpsw2  psw2    0       1k

*------------------------------------------------------------------------------
* logic inputs
*------------------------------------------------------------------------------
vaen   aen_s   0       pwl(0 0  1u 0  1.01u {vdd}  {tfall+0.2u} {vdd}  {tfall+0.21u} 0)
raen   aen_s   amp_en  1k
vsnk   snk_s   0       pwl(0 0  3u 0  3.01u {vdd}  {tfall} {vdd}  {tfall+10n} 0)
vstop  stop    0       dc 1
bsnk   snk_g   0       v = v(snk_s)*v(stop)
rsnk   snk_g   sink    1k
* M_P on until just before the fall
vpsw   psw_s   0       pwl(0 {vdd}  2.98u {vdd}  2.99u 0)
rpsw   psw_s   psw     1k
rhold  hold    0       1k
rzero  zero    0       1k
vaen2  aen2_s  0       pwl(0 0  1u 0  1.01u {vdd})
raen2  aen2_s  amp_en2 1k
rsnk2  sink2   0       1k

*------------------------------------------------------------------------------
* output and its precharge
*------------------------------------------------------------------------------
* pac_out holds VGHM at VGH through M_P until just before the fall
xout   vgh  vadd  vghm_l  0  gp  vghc  rail  hold  zero  pac_out
cw_gp  gp      0       100f
cw_vghc vghc   0       100f
cw_rail rail   0       60f
cload  vghm_l  0       1n
vmghm  vghm_l  vghm    0

*------------------------------------------------------------------------------
* sink under test, with its supply pins and M_S bulk through ammeters
*------------------------------------------------------------------------------
vmvin  vin     vin_d   0
vmvadd vadd    vadd_d  0
vmsub  sub     0       0
xdut   vin_d 0 vghm vadd_d vt ib amp_en sink done fb fb sub pac_sink_core
* DONE drives pac_logic's input, the logic itself held off
xlogic vin 0 lo lo lo done lo l_run l_cmp l_amp l_sink l_hold l_psw l_zero l_tres  pac_logic
rlo    lo      0       1k
cw_done done   0       40f

* static DONE trip, VGHM ramped at 0.1 V/us
vramp  ramp_s  0       pwl(0 {vadd+0.7}  1u {vadd+0.7}  8u {vadd})
rramp  ramp_s  vghm2   1k
xtrip  vin 0 vghm2 vadd vt2 ib2 amp_en2 sink2 done2 pac_sink

.tran 2n 8.2u

.control
save v(vin) v(vadd) v(vgh) v(vghm) v(vt) v(fb) v(sink) v(amp_en) v(done) v(vghm2) v(done2) v(xdut.x) v(xdut.ga)
+ i(vmghm) i(vmvin) i(vmvadd) i(vmsub)

* SINK ends at DONE, as pac_logic would end it
stop when time > 3.1u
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
meas tran vin_v  find v(vin)  at=0.9u
meas tran vadd_v find v(vadd) at=0.9u
meas tran vt_v   find v(vt)   at=2.9u
meas tran vtop_v find v(vghm) at=2.97u
let vhalf = vin_v/2
let v90 = vadd_v + 0.9*(vtop_v - vadd_v)
let v10 = vadd_v + 0.1*(vtop_v - vadd_v)
let vmid = (v90 + v10)/2
let vtrip = vadd_v + 0.3
let vset = 0.99*vt_v
meas tran t90  when v(vghm)=$&v90  fall=1
meas tran t10  when v(vghm)=$&v10  fall=1
meas tran tmid when v(vghm)=$&vmid fall=1
meas tran idch find i(vmghm) at=tmid
meas tran isub find i(vmsub) at=tmid
meas tran vx   find v(xdut.x) at=tmid
meas tran tcross when v(vghm)=$&vtrip fall=1
meas tran tdone  when v(done)=$&vhalf rise=1
meas tran vdone  find v(vghm) at=tdone
meas tran tsoff  when v(sink)=$&vhalf fall=1
meas tran tstop  when i(vmghm)=0.5m fall=1 from=3.5u
meas tran tset   when v(fb)=$&vset rise=1
meas tran fbmax  max v(fb) from=1u to=2.95u
meas tran glitch max v(done) from=1u to=2.95u
meas tran tdone2 when v(done2)=$&vhalf rise=1
meas tran vdone2 find v(vghm2) at=tdone2
meas tran iin    avg i(vmvin)  from=0.3u to=0.9u
meas tran iadd   avg i(vmvadd) from=0.3u to=0.9u
meas tran ighm   avg i(vmghm)  from=0.3u to=0.9u
let slope = 0.8*(vtop_v - vadd_v)/(t10 - t90)/1e6
let idch_ma = idch*1e3
let isub_pct = 100*isub/idch
let done_v = vdone - vadd_v
let done_ns = (tdone - tcross)*1e9
let trip_v = vdone2 - vadd_v
let stop_ns = (tstop - tsoff)*1e9
let settle_us = (tset - 1u)*1e6
let fb_over_mv = (fbmax - vt_v)*1e3
let iidle_ua = (iin + iadd + ighm)*1e6
let vx_mid = vx
echo "slope_v_per_us = $&slope"
echo "idch_ma = $&idch_ma"
echo "done_v_over_vadd = $&done_v"
echo "done_delay_ns = $&done_ns"
echo "done_trip_v = $&trip_v"
echo "isub_pct = $&isub_pct"
echo "iidle_ua = $&iidle_ua"
echo "stop_ns = $&stop_ns"
echo "settle_us = $&settle_us"
echo "fb_overshoot_mv = $&fb_over_mv"
echo "done_glitch_v = $&glitch"
echo "vx_mid_v = $&vx_mid"
.endc
.end
