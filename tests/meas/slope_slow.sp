slope test, half the slope
*------------------------------------------------------------------------------
* slope_slow.sp   VGHM falls from 10 V to 5 V at 2.5 V/us
*------------------------------------------------------------------------------
* expect: slope_v_per_us 2.5 0.01
vvgh  vgh  0    10
vvadd vadd 0    5
vvghm vghm 0    pwl 0 10 1u 10 3u 5 4u 5
.tran 1n 4u
.control
run
let meas_from = 0.5e-6
.endc
.include benches/meas/slope.ctl
.end
