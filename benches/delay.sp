pacslew delay bench
*------------------------------------------------------------------------------
* delay.sp   falling-edge delay from a cold start
*------------------------------------------------------------------------------
.include benches/common/edge.inc
.save v(vin) v(vgh) v(vadd) v(en) v(vflk) v(vghm)

.tran 5n 38u
.control
run
let meas_from = 34u
.endc
.include benches/meas/delay.ctl
.end
