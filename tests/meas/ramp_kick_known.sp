ramp kick test, known step at RUN
*------------------------------------------------------------------------------
* ramp_kick_known.sp   30 mV step at RUN, then 0.3 V/us
*------------------------------------------------------------------------------
* RUN crosses 50% rising at 1.005 us, where the ramp's line stands at 30 mV,
* 5% of VREF. Taking RUN's falling edge at 0.305 us would give about -30%.
* expect: ramp_kick_pct 5.0 0.05
vrun  run  0    pwl 0 3.3 0.3u 3.3 0.31u 0 1u 0 1.01u 3.3
vref  vref 0    0.6
vramp ramp 0    pwl 0 0 1.005u 0 1.006u 0.0303 3.105u 0.66
.tran 1n 3.5u
.control
run
let kick_from = 0.1u
let kick_ramp = v(ramp)
.endc
.include benches/meas/ramp_kick.ctl
.end
