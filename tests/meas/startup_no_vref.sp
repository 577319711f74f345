startup test, VREF node missing
*------------------------------------------------------------------------------
* startup_no_vref.sp   the reference node is not there
*------------------------------------------------------------------------------
* expect: fail vref_err_pct
vvbg  vbg  0    0.6
.tran 10n 60u
.control
run
let su_final = 55e-6
.endc
.include benches/meas/startup.ctl
.end
