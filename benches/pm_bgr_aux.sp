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
* DC closes through the inductors. The test signal enters through the
* capacitor, and the other side of a split input is held at AC ground.
vinj   inj     0     dc 0 ac 1

* c: both V-to-I loops broken at their amplifier inputs
xc     vin 0 en vref_c vt_c iref1_c ib_c ibh_c rdy_c a_c a_c b_c b_c amp_c amp_c nt_c ntin_c nh_c nhin_c vg_c vg_c vref_c vt_c  pac_bgr_main
lbrv   nt_c    ntin_c  1e9
cbrv   inj     ntin_c  1
lbrh   nh_c    nhin_c  1e9
cbrh   inj     nhin_c  1
cgv    nt_c    0      25f
cgh    nh_c    0      25f

* e: VREF and VT buffers broken at their feedback inputs
xe     vin 0 en vref_e vt_e iref1_e ib_e ibh_e rdy_e a_e a_e b_e b_e amp_e amp_e nt_e nt_e nh_e nh_e vg_e vg_e vrefin_e vtin_e  pac_bgr_main
lbrr   vref_e  vrefin_e  1e9
cbrr   inj     vrefin_e  1
lbrq   vt_e    vtin_e    1e9
cbrq   inj     vtin_e    1
* feedback gates moved off the outputs
cgr    vref_e  0      80f
cgq    vt_e    0      80f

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
xle    vin vgh vref_e vt_e iref1_e ib_e ibh_e  pm_bgr_load

* whole block, loop closed; it also brings pac_bgr's file into the run
xd     vin 0 en vref_d vt_d iref1_d ib_d ibh_d rdy_d  pac_bgr
xld    vin vgh vref_d vt_d iref1_d ib_d ibh_d  pm_bgr_load

.ac dec 20 1 1g
.control
run

*------------------------------------------------------------------------------
* V-to-I margins
*------------------------------------------------------------------------------
let lg_t = -v(nt_c)/v(ntin_c)
let lg_h = -v(nh_c)/v(nhin_c)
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
echo "pm_iref1_deg = $&pm_iref1_deg"
echo "pm_ibh_deg = $&pm_ibh_deg"

*------------------------------------------------------------------------------
* buffer margins
*------------------------------------------------------------------------------
let lg_r = -v(vref_e)/v(vrefin_e)
let lg_q = -v(vt_e)/v(vtin_e)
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
echo "pm_vref_buf_deg = $&pm_vref_buf_deg"
echo "pm_vt_buf_deg = $&pm_vt_buf_deg"
echo "fc_vref_buf_khz = $&fc_vref_buf_khz"
echo "fc_vt_buf_khz = $&fc_vt_buf_khz"
.endc
.end
