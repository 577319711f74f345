ramp kick test, ramp starting after RUN
*------------------------------------------------------------------------------
* ramp_kick_late.sp   ramp leaves GND 20 ns after RUN at 0.3 V/us
*------------------------------------------------------------------------------
* The line stands at -6 mV at RUN's edge, -1% of VREF.
* expect: ramp_kick_pct -1.0 0.05
vrun  run  0    pwl 0 0 1u 0 1.01u 3.3
vref  vref 0    0.6
vramp ramp 0    pwl 0 0 1.025u 0 3.025u 0.6 3.5u 0.6
.tran 1n 3.5u
.control
run
let kick_from = 0.1u
let kick_ramp = v(ramp)
.endc
.include benches/meas/ramp_kick.ctl
.end
