pacslew iq bench
*------------------------------------------------------------------------------
* iq.sp   enabled quiescent current, VFLK static high and low
*------------------------------------------------------------------------------
.param t_gh = 0
.include benches/common/top.inc
.save v(vin) v(vgh) v(vadd) v(vghm) i(vvin) i(vvgh) i(vvadd)

* static low is reached through a real VFLK falling edge at 35 us
ven     en_s    0     pwl 0 0  12u 0  12.01u {vdd}
ren     en_s    en    1k
vvflk   vflk_s  0     pwl 0 {vdd}  35u {vdd}  35.01u 0
rvflk   vflk_s  vflk  1k

.tran 10n 50u
.control
run
let iq_from1 = 29u
let iq_to1   = 34u
let iq_from2 = 45u
let iq_to2   = 50u
.endc
.include benches/meas/iq.ctl
.end
