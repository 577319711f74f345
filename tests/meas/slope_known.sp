slope test, known slope
*------------------------------------------------------------------------------
* slope_known.sp   VGHM falls from 9.25 V to 4.5 V at 5 V/us
*------------------------------------------------------------------------------
* expect: slope_v_per_us 5.0 0.02
vvgh  vgh  0    9.25
vvadd vadd 0    4.5
vvghm vghm 0    pwl 0 9.25 1u 9.25 1.95u 4.5 3u 4.5
.tran 1n 3u
.control
run
let meas_from = 0.5e-6
.endc
.include benches/meas/slope.ctl
.end
