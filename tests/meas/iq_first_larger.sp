iq test, first window larger
*------------------------------------------------------------------------------
* iq_first_larger.sp   5 uA then 3 uA over the three supplies
*------------------------------------------------------------------------------
* expect: iq_ua 5.0 0.01
vvin  vin  0    3.3
vvadd vadd 0    4.5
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
