rise test, no rise
*------------------------------------------------------------------------------
* rise_no_edge.sp   VGHM stays at VADD
*------------------------------------------------------------------------------
* expect: fail rise_ns
vvgh  vgh  0    9.25
vvadd vadd 0    4.5
vvghm vghm 0    4.5
.tran 1n 2u
.control
run
let meas_from = 0.6e-6
.endc
.include benches/meas/rise.ctl
.end
