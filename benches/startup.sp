pacslew startup bench
*------------------------------------------------------------------------------
* startup.sp   VREF settling after a 10 us VIN ramp
*------------------------------------------------------------------------------

*==============================================================================
* supplies
*==============================================================================
vsup   vsrc    0     pwl(0 0 10u {vdd})
rsup   vsrc    vin   0.5
cvin   vin     0     1u
vghs   vghsrc  0     pwl(0 0 10u {vgh})
rgh    vghsrc  vgh   0.5
cvgh   vgh     0     1u

* enable follows VIN
ren    vin     en    1k

*==============================================================================
* block
*==============================================================================
xdut   vin  0  en  vref  vt  iref1  ib  ibh  rdy  pac_bgr

*==============================================================================
* loads
*==============================================================================
* pac_integ K1 mirror diode, eight units
xlr1   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr2   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr3   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr4   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr5   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr6   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr7   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr8   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58

* pac_sink bias diode and its switch, amplifier enabled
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
crdy   rdy    0      20f

.tran 20n 80u 0 100n
.control
run
let su_final = 78e-6

*------------------------------------------------------------------------------
* ready against VREF
*------------------------------------------------------------------------------
meas tran su_rdy when v(rdy)=1.5 rise=1
meas tran su_vrdy find v(vref) at=su_rdy
meas tran su_vfin find v(vref) at=78e-6
let t_rdy_us = su_rdy*1e6
let vref_rdy_err_pct = 100*abs(su_vrdy - su_vfin)/su_vfin
echo "t_rdy_us = $&t_rdy_us"
echo "vref_rdy_err_pct = $&vref_rdy_err_pct"
.endc
.include benches/meas/startup.ctl
.end
