settle test, VREF dip larger than its spike
*------------------------------------------------------------------------------
* settle_dip.sp   12 mV up and 30 mV down on 0.6 V within 100 ns
*------------------------------------------------------------------------------
* expect: vref_edge_pct 5.0 0.05
vref  vref  0  pwl 0 0.6  10u 0.6  10.02u 0.612  10.04u 0.6  10.06u 0.57  10.08u 0.6  20u 0.6
vvt   vt    0  0.6
.tran 1n 12u
.control
run
let se_t0 = 10u
let se_vref = v(vref)
let se_vt = v(vt)
.endc
.include benches/meas/settle.ctl
.end
