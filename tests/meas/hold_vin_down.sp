hold test, hold while VIN is down is left out
*------------------------------------------------------------------------------
* hold_vin_down.sp   hold while VIN is down is left out
*------------------------------------------------------------------------------
* expect: hold_settle_ns 100 15
vvadd  vadd  0  4.5
vvin   vin   0  pwl 0 3.3  5u 3.3  5.01u 0
vvghm  vghm  0  pwl 0 4.65  2.1u 4.65  2.11u 4.5  5u 4.5  5.01u 4.65  10u 4.65
xdut   dut
.subckt dut
vhold  hold  0  pwl 0 0  2u 0  2.01u 3.3  4u 3.3  4.01u 0  6u 0  6.01u 3.3  8u 3.3  8.01u 0
.ends
.tran 5n 10u
.control
run
.endc
.include benches/meas/hold.ctl
.end
