settle test, VREF missing
*------------------------------------------------------------------------------
* settle_no_vref.sp   the bench left no VREF vector
*------------------------------------------------------------------------------
* expect: fail vref_edge_pct
vvt   vt    0  0.6
.tran 1n 12u
.control
run
let se_t0 = 10u
let se_vt = v(vt)
.endc
.include benches/meas/settle.ctl
.end
