ramp kick test, RUN never rises
*------------------------------------------------------------------------------
* ramp_kick_no_run.sp   a missing RUN edge must fail
*------------------------------------------------------------------------------
* expect: fail ramp_kick_pct
vrun  run  0    0
vref  vref 0    0.6
vramp ramp 0    pwl 0 0 1.005u 0 3.005u 0.6 3.5u 0.6
.tran 1n 3.5u
.control
run
let kick_from = 0.1u
let kick_ramp = v(ramp)
.endc
.include benches/meas/ramp_kick.ctl
.end
