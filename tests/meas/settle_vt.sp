settle test, VT kick
*------------------------------------------------------------------------------
* settle_vt.sp   VT 0.24 V up on 0.6 V within 100 ns, VREF flat
*------------------------------------------------------------------------------
* expect: vt_edge_pct 40.0 0.2
vref  vref  0  0.6
vvt   vt    0  pwl 0 0.6  10u 0.6  10.03u 0.84  10.2u 0.6  20u 0.6
.tran 1n 12u
.control
run
let se_t0 = 10u
let se_vref = v(vref)
let se_vt = v(vt)
.endc
.include benches/meas/settle.ctl
.end
