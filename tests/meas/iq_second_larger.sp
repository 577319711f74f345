iq test, second window larger
*------------------------------------------------------------------------------
* iq_second_larger.sp   3 uA then 6 uA over the three supplies
*------------------------------------------------------------------------------
* expect: iq_ua 6.0 0.01
vvin  vin  0    3.3
vvadd vadd 0    4.5
vvgh  vgh  0    9.25
iin   vin  0    pwl 0 0.5u 10u 0.5u 11u 1u
iadd  vadd 0    0.5u
igh   vgh  0    pwl 0 2u 10u 2u 11u 4.5u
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
