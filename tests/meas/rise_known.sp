rise test, known rise time
*------------------------------------------------------------------------------
* rise_known.sp   VGHM falls, then rises linearly from 4.5 V to 9.25 V in 100 ns
*------------------------------------------------------------------------------
* 10% to 90% of a linear edge takes 80 ns. The earlier fall must be ignored.
* expect: rise_ns 80 0.5
vvgh  vgh  0    9.25
vvadd vadd 0    4.5
vvghm vghm 0    pwl 0 9.25 0.2u 9.25 0.4u 4.5 1u 4.5 1.1u 9.25 2u 9.25
.tran 0.5n 2u
.control
run
let meas_from = 0.6e-6
.endc
.include benches/meas/rise.ctl
.end
