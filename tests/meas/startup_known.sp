startup test, known settling error
*------------------------------------------------------------------------------
* startup_known.sp   VREF 3 mV short of 0.6 V at 20 us
*------------------------------------------------------------------------------
* expect: vref_err_pct 0.5 0.01
vvref vref 0    pwl 0 0 10u 0.5 20u 0.597 30u 0.6 60u 0.6
.tran 10n 60u
.control
run
let su_final = 55e-6
.endc
.include benches/meas/startup.ctl
.end
