pacslew bgr_start bench
*------------------------------------------------------------------------------
* bgr_start.sp   bandgap start-up from a VIN ramp or from enable
*------------------------------------------------------------------------------

.param tramp   = 10u
.param from_en = 0
.param ten     = {tramp + 10u}
.param tstop   = {ten + 50u}

*==============================================================================
* supplies
*==============================================================================
vsup   vsrc    0     pwl(0 0 {tramp} {vdd})
rsup   vsrc    vin   0.5
cvin   vin     0     1u
vghs   vghsrc  0     pwl(0 0 {tramp} {vgh})
rgh    vghsrc  vgh   0.5
cvgh   vgh     0     1u

* enable follows VIN, or rises 10 us after the ramp
vens   ensrc   0     pwl(0 0 {tramp} {vdd*(1 - from_en)} {ten} {vdd*(1 - from_en)} {ten + 10n} {vdd})
ren    ensrc   en    1k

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

* The step limit keeps a 1 ms ramp to about 500 points.
.tran {tstop/2000} {tstop} 0 {tstop/500}
.control
run
let st_span = 10e-6
let st_floor = 0.3

*------------------------------------------------------------------------------
* ready against VREF
*------------------------------------------------------------------------------
let st_end = length(time) - 1
let st_vfin = v(vref)[st_end]
meas tran st_trdy when v(rdy)=1.5 rise=1
meas tran st_vrdy find v(vref) at=st_trdy
let vref_rdy_err_pct = 100*abs(st_vrdy - st_vfin)/st_vfin
echo "vref_rdy_err_pct = $&vref_rdy_err_pct"
.endc
.include benches/meas/started.ctl
.end
