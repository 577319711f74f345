settle test, VREF spike larger than its dip
*------------------------------------------------------------------------------
* settle_spike.sp   30 mV up and 12 mV down on 0.6 V within 100 ns
*------------------------------------------------------------------------------
* expect: vref_edge_pct 5.0 0.05
vref  vref  0  pwl 0 0.6  10u 0.6  10.02u 0.63  10.04u 0.6  10.06u 0.588  10.08u 0.6  20u 0.6
vvt   vt    0  pwl 0 0.6  10u 0.6  10.05u 0.606  10.1u 0.6  20u 0.6
* a larger step outside the window must not count
vstep step  0  pwl 0 0  10.3u 0  10.31u 0.2  20u 0.2
bsum  vrefs 0  v = v(vref) + v(step)
.tran 1n 12u
.control
run
let se_t0 = 10u
let se_vref = v(vrefs)
let se_vt = v(vt)
.endc
.include benches/meas/settle.ctl
.end
