delay test, VGHM never falls
*------------------------------------------------------------------------------
* delay_no_fall.sp   a missing output edge must give no delay
*------------------------------------------------------------------------------
* expect: fail delay_us
vvflk vflk 0    pwl 0 3.3 1u 3.3 1.01u 0
vvgh  vgh  0    9.25
vvghm vghm 0    9.25
.tran 1n 6u
.control
run
let meas_from = 0.2e-6
.endc
.include benches/meas/delay.ctl
.end
