hold test, VGHM on VADD 200 ns after HOLD
*------------------------------------------------------------------------------
* hold_known.sp   VGHM on VADD 200 ns after HOLD
*------------------------------------------------------------------------------
* expect: hold_settle_ns 200 15
vvadd  vadd  0  4.5
vvin   vin   0  3.3
vvghm  vghm  0  pwl 0 9.25  1u 9.25  1.5u 4.65  2.2u 4.65  2.21u 4.51  10u 4.51
xdut   dut
.subckt dut
vhold  hold  0  pwl 0 0  2u 0  2.01u 3.3  4u 3.3  4.01u 0
.ends
.tran 5n 10u
.control
run
.endc
.include benches/meas/hold.ctl
.end
