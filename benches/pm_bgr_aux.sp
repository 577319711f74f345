pacslew pm_bgr_aux bench
*------------------------------------------------------------------------------
* pm_bgr_aux.sp   phase margin of the V-to-I and buffer loops
*------------------------------------------------------------------------------

*==============================================================================
* supplies
*==============================================================================
vvin   vin_s   0     {vdd}
rvin   vin_s   vin   0.5
cvin   vin     0     1u
vvgh   vgh_s   0     {vgh}
rvgh   vgh_s   vgh   0.5
cvgh   vgh     0     1u
ren    vin     en    1k

*==============================================================================
* loops
*==============================================================================
* Each loop is cut at its feedback input by the two injections of Tian's
* method, a series source and a current into the driving side. All cuts
* stay closed at DC, so the block finds its own operating point.
xc     vin 0 en vref_c vt_c iref1_c ib_c ibh_c rdy_c a_c a_c b_c b_c amp_c amp_c nt_c ntin_c nh_c nhin_c vg_c vg_c vrefin_c vtin_c  pac_bgr_main
vit    ntin_c    nt_c    dc 0 ac 0
iit    0         nt_c    dc 0 ac 0
vih    nhin_c    nh_c    dc 0 ac 0
iih    0         nh_c    dc 0 ac 0
vir    vrefin_c  vref_c  dc 0 ac 0
iir    0         vref_c  dc 0 ac 0
viv    vtin_c    vt_c    dc 0 ac 0
iiv    0         vt_c    dc 0 ac 0

*==============================================================================
* loads, one set per instance
*==============================================================================
.subckt pm_bgr_load vin vgh vref vt iref1 ib ibh
* pac_integ K1 mirror diode, eight units
xlr1   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr2   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr3   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr4   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr5   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr6   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr7   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr8   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
* pac_sink bias diode and its switch
xlb    lbd    lbd    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=20  l=1    ad=5.8   as=5.8   pd=40.58   ps=40.58
xlbs   ib     0      lbd  vin  sky130_fd_pr__pfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
* pac_ls resistor string, replica and cascode
xlhr   vgh    lhr    0    sky130_fd_pr__res_high_po_0p35  l=5152
xlhp   lhd    lhd    lhr  lhr  sky130_fd_pr__pfet_g5v0d10v5  w=160 l=0.5  ad=46.4  as=46.4  pd=320.58  ps=320.58
xlhc   lhd    vin    ibh  0    sky130_fd_pr__nfet_g5v0d10v5  w=4   l=1    ad=1.16  as=1.16  pd=8.58    ps=8.58
* gate and wire loads, VREF with the comparator pair
cvref  vref   0      0.65p
cvt    vt     0      0.3p
ciref1 iref1  0      30f
cib    ib     0      60f
cibh   ibh    0      60f
.ends pm_bgr_load

xlc    vin vgh vref_c vt_c iref1_c ib_c ibh_c  pm_bgr_load

* whole block, loop closed; it also brings pac_bgr's file into the run
xd     vin 0 en vref_d vt_d iref1_d ib_d ibh_d rdy_d  pac_bgr
xld    vin vgh vref_d vt_d iref1_d ib_d ibh_d  pm_bgr_load

.control
* All four voltage injections in one run, then all four current injections.
* The loops meet only through the shared bias, so each reads its own cut. A
* run for each injection redid the operating point eight times, and some of
* them failed.
foreach loop t h r v
  alter @vi$loop[acmag] = 1
end
ac dec 20 1 1g
foreach loop t h r v
  alter @vi$loop[acmag] = 0
  alter @ii$loop[acmag] = 1
end
ac dec 20 1 1g

* T = -(A(1+A) + BC)/((1+A)^2 + BC), with A and B the driving side's voltage
* and the series current toward the load side under voltage injection, and C
* the driving side's voltage under current injection
let lg_t = -(ac1.v(nt_c)*(1 + ac1.v(nt_c)) - ac1.i(vit)*ac2.v(nt_c))/((1 + ac1.v(nt_c))^2 - ac1.i(vit)*ac2.v(nt_c))
let lg_h = -(ac1.v(nh_c)*(1 + ac1.v(nh_c)) - ac1.i(vih)*ac2.v(nh_c))/((1 + ac1.v(nh_c))^2 - ac1.i(vih)*ac2.v(nh_c))
let lg_r = -(ac1.v(vref_c)*(1 + ac1.v(vref_c)) - ac1.i(vir)*ac2.v(vref_c))/((1 + ac1.v(vref_c))^2 - ac1.i(vir)*ac2.v(vref_c))
let lg_q = -(ac1.v(vt_c)*(1 + ac1.v(vt_c)) - ac1.i(viv)*ac2.v(vt_c))/((1 + ac1.v(vt_c))^2 - ac1.i(viv)*ac2.v(vt_c))
* A margin is printed only where the loop gain starts near 0 degrees.

*------------------------------------------------------------------------------
* V-to-I margins
*------------------------------------------------------------------------------
let mag_t = mag(lg_t)
let mag_h = mag(lg_h)
let ph_t = cph(lg_t)*180/pi
let ph_h = cph(lg_h)*180/pi
meas ac fc_t when mag_t=1 fall=1
meas ac fc_h when mag_h=1 fall=1
meas ac pc_t find ph_t at=fc_t
meas ac pc_h find ph_h at=fc_h
let pm_iref1_deg = 180 + pc_t
let pm_ibh_deg = 180 + pc_h
if abs(ph_t[0]) lt 20
  echo "pm_iref1_deg = $&pm_iref1_deg"
else
  echo "pm_bgr_aux: pm_iref1_deg has no negative feedback at the lowest frequency"
end
if abs(ph_h[0]) lt 20
  echo "pm_ibh_deg = $&pm_ibh_deg"
else
  echo "pm_bgr_aux: pm_ibh_deg has no negative feedback at the lowest frequency"
end

*------------------------------------------------------------------------------
* buffer margins
*------------------------------------------------------------------------------
let mag_r = mag(lg_r)
let mag_q = mag(lg_q)
let ph_r = cph(lg_r)*180/pi
let ph_q = cph(lg_q)*180/pi
meas ac fc_r when mag_r=1 fall=1
meas ac fc_q when mag_q=1 fall=1
meas ac pc_r find ph_r at=fc_r
meas ac pc_q find ph_q at=fc_q
let pm_vref_buf_deg = 180 + pc_r
let pm_vt_buf_deg = 180 + pc_q
let fc_vref_buf_khz = fc_r/1e3
let fc_vt_buf_khz = fc_q/1e3
if abs(ph_r[0]) lt 20
  echo "pm_vref_buf_deg = $&pm_vref_buf_deg"
else
  echo "pm_bgr_aux: pm_vref_buf_deg has no negative feedback at the lowest frequency"
end
if abs(ph_q[0]) lt 20
  echo "pm_vt_buf_deg = $&pm_vt_buf_deg"
else
  echo "pm_bgr_aux: pm_vt_buf_deg has no negative feedback at the lowest frequency"
end
echo "fc_vref_buf_khz = $&fc_vref_buf_khz"
echo "fc_vt_buf_khz = $&fc_vt_buf_khz"
.endc
.end
