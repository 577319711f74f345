shutdown test, known leakage
*------------------------------------------------------------------------------
* shutdown_known.sp   0.2 uA, 0.1 uA and 0.4 uA from the three supplies
*------------------------------------------------------------------------------
* expect: ishdn_ua 0.7 0.002
vvin  vin  0    3.3
vvadd vadd 0    4.5
vvgh  vgh  0    9.25
iin   vin  0    0.2u
iadd  vadd 0    0.1u
igh   vgh  0    pwl 0 5u 2u 5u 3u 0.4u
.tran 10n 20u
.control
run
let sd_from = 10e-6
let sd_to = 20e-6
.endc
.include benches/meas/shutdown.ctl
.end
