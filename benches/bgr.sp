pacslew bgr bench
*------------------------------------------------------------------------------
* bgr.sp   pac_bgr idle levels with its neighbours' loads
*------------------------------------------------------------------------------

*==============================================================================
* supplies
*==============================================================================
vsup   vsrc  0     pwl(0 0 10u {vdd})
rsup   vsrc  vin   0.5
cvin   vin   0     1u
vghs   vghsrc  0   pwl(0 0 10u {vgh})
rgh    vghsrc  vgh  0.5
cvgh   vgh   0     1u

* enable follows VIN
ren    vin   en    1k

*==============================================================================
* block
*==============================================================================
xdut   vin  0  en  vref  vt  iref1  ib  ibh  rdy  pac_bgr

*==============================================================================
* loads
*==============================================================================
* pac_integ K1 mirror diode, eight units
vmr    vin   lr    0
xlr1   lrd   lrd   lr   lr   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr2   lrd   lrd   lr   lr   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr3   lrd   lrd   lr   lr   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr4   lrd   lrd   lr   lr   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr5   lrd   lrd   lr   lr   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr6   lrd   lrd   lr   lr   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr7   lrd   lrd   lr   lr   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr8   lrd   lrd   lr   lr   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
vmr2   lrd   iref1  0

* pac_sink bias diode and its switch, amplifier enabled
vmb    vin   lb    0
xlb    lbd   lbd   lb   lb   sky130_fd_pr__pfet_g5v0d10v5  w=20  l=1    ad=5.8   as=5.8   pd=40.58   ps=40.58
xlbs   lbs   0     lbd  lb   sky130_fd_pr__pfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
vmb2   lbs   ib    0

* pac_ls resistor string, replica and cascode
xlhr   vgh   lhr   0    sky130_fd_pr__res_high_po_0p35  l=5152
xlhp   lhd   lhd   lhr  lhr  sky130_fd_pr__pfet_g5v0d10v5  w=160 l=0.5  ad=46.4  as=46.4  pd=320.58  ps=320.58
xlhc   lhd   vin   lhs  0    sky130_fd_pr__nfet_g5v0d10v5  w=4   l=1    ad=1.16  as=1.16  pd=8.58    ps=8.58
vmh    lhs   ibh   0

* gate and wire loads, VREF with the comparator pair
cvref  vref  0     0.65p
cvt    vt    0     0.3p
ciref1 iref1 0     30f
cib    ib    0     60f
cibh   ibh   0     60f
crdy   rdy   0     20f

.tran 50n 150u 0 200n
.control
run

*------------------------------------------------------------------------------
* measurement
*------------------------------------------------------------------------------
meas tran vref_v  avg v(vref)  from=130u to=150u
meas tran vt_v    avg v(vt)    from=130u to=150u
meas tran iref1_a avg i(vmr)   from=130u to=150u
meas tran ib_a    avg i(vmb)   from=130u to=150u
meas tran ibh_a   avg i(vmh)   from=130u to=150u
meas tran isup_a  avg i(vsup)  from=130u to=150u
meas tran rdy_v   avg v(rdy)   from=130u to=150u
let iref1_ua = iref1_a*1e6
let ib_ua    = ib_a*1e6
let ibh_ua   = ibh_a*1e6
let ivin_ua  = (-isup_a - iref1_a - ib_a)*1e6
echo "vref_v = $&vref_v"
echo "vt_v = $&vt_v"
echo "iref1_ua = $&iref1_ua"
echo "ib_ua = $&ib_ua"
echo "ibh_ua = $&ibh_ua"
echo "ivin_ua = $&ivin_ua"
echo "rdy_v = $&rdy_v"
.endc
.end
