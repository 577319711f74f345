slope test, fall that stops short of VADD
*------------------------------------------------------------------------------
* slope_short_fall.sp   VGHM never reaches the 10% point
*------------------------------------------------------------------------------
* expect: fail slope_v_per_us
vvgh  vgh  0    9.25
vvadd vadd 0    4.5
vvghm vghm 0    pwl 0 9.25 1u 9.25 1.5u 6.75 3u 6.75
.tran 1n 3u
.control
run
let meas_from = 0.5e-6
.endc
.include benches/meas/slope.ctl
.end
