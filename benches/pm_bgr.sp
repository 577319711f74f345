pacslew pm_bgr bench
*------------------------------------------------------------------------------
* pm_bgr.sp   phase margin of the bandgap core loop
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
* The core loop is cut at the gain stage, which every core path passes, by
* the two injections of Tian's method: vi in series and ii into the driving
* side. The loop stays closed at DC, so the block finds its own operating
* point; a cut through a large inductor gave none at fast_hot. Instance p
* carries the real loads and q none.
xp     vin 0 en vref_p vt_p iref1_p ib_p ibh_p rdy_p a_p a_p b_p b_p amp_p ampin_p nt_p nt_p nh_p nh_p vg_p vg_p vref_p vt_p  pac_bgr_main
vip    ampin_p  amp_p  dc 0 ac 0
iip    0        amp_p  dc 0 ac 0
xq     vin 0 en vref_q vt_q iref1_q ib_q ibh_q rdy_q a_q a_q b_q b_q amp_q ampin_q nt_q nt_q nh_q nh_q vg_q vg_q vref_q vt_q  pac_bgr_main
viq    ampin_q  amp_q  dc 0 ac 0
iiq    0        amp_q  dc 0 ac 0
* bare pins still sink their mirror current through a diode each
xlq1   iref1_q  iref1_q  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlq2   ib_q     ib_q     vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=20  l=1    ad=5.8   as=5.8   pd=40.58   ps=40.58
xlq3   ibh_q    ibh_q    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=20  l=1    ad=5.8   as=5.8   pd=40.58   ps=40.58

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

xlp    vin vgh vref_p vt_p iref1_p ib_p ibh_p  pm_bgr_load

* The loops are cut at nets of pac_bgr_main that the flat extraction of
* pac_bgr does not bring out, so this deck simulates pac_bgr's schematic
* whichever view the configuration takes for the block.
.include spice/pac_bgr.spice

* The ready latch holds either state at DC, so its capacitor gets a hint of
* the ready state.
.nodeset v(xp.tm)={vdd} v(xq.tm)={vdd}

.control
* voltage injection, then current injection
alter @vip[acmag] = 1
alter @viq[acmag] = 1
ac dec 20 1 1g
alter @vip[acmag] = 0
alter @viq[acmag] = 0
alter @iip[acmag] = 1
alter @iiq[acmag] = 1
ac dec 20 1 1g

* T = -(A(1+A) + BC)/((1+A)^2 + BC), with A and B the driving side's voltage
* and the series current toward the load side under voltage injection, and C
* the driving side's voltage under current injection
let tian_ap = ac1.v(amp_p)
let tian_bp = -ac1.i(vip)
let tian_cp = ac2.v(amp_p)
let loopgain_a = -(tian_ap*(1 + tian_ap) + tian_bp*tian_cp)/((1 + tian_ap)^2 + tian_bp*tian_cp)
let tian_aq = ac1.v(amp_q)
let tian_bq = -ac1.i(viq)
let tian_cq = ac2.v(amp_q)
let loopgain_b = -(tian_aq*(1 + tian_aq) + tian_bq*tian_cq)/((1 + tian_aq)^2 + tian_bq*tian_cq)
.endc
.include benches/meas/pm.ctl
.end
