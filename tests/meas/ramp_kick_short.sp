ramp kick test, ramp stopping below VREF
*------------------------------------------------------------------------------
* ramp_kick_short.sp   a ramp that never reaches 70% of VREF must fail
*------------------------------------------------------------------------------
* expect: fail ramp_kick_pct
vrun  run  0    pwl 0 0 1u 0 1.01u 3.3
vref  vref 0    0.6
vramp ramp 0    pwl 0 0 1.005u 0 2.005u 0.3 3.5u 0.3
.tran 1n 3.5u
.control
run
let kick_from = 0.1u
let kick_ramp = v(ramp)
.endc
.include benches/meas/ramp_kick.ctl
.end
