iq test, a supply source missing
*------------------------------------------------------------------------------
* iq_no_vadd.sp   VADD source not named as the bench convention wants
*------------------------------------------------------------------------------
* expect: fail iq_ua
vvin  vin  0    3.3
vother vadd 0    4.5
vvgh  vgh  0    9.25
iin   vin  0    pwl 0 1u  10u 1u  11u 0.5u
iadd  vadd 0    0.5u
igh   vgh  0    pwl 0 3.5u 10u 3.5u 11u 2u
.tran 10n 20u
.control
run
let iq_from1 = 2e-6
let iq_to1 = 9e-6
let iq_from2 = 12e-6
let iq_to2 = 19e-6
.endc
.include benches/meas/iq.ctl
.end
