function test, VGHM 20 mV above VADD
*------------------------------------------------------------------------------
* function_vadd_near.sp   VGHM 20 mV above VADD
*------------------------------------------------------------------------------
* expect: ok 1 0.5
vvgh   vgh   0  9.25
vvadd  vadd  0  4.5
vvin   vin   0  3.3
vvghm  vghm  0  pwl 0 0  1u 0  1.1u 9.25  5u 9.25  5.95u 4.52  8u 4.52  8.1u 9.25  12u 9.25  12.95u 4.5  15u 4.5
xdut   dut
.subckt dut
vgp    gp    0  pwl 0 9.25  1.2u 9.25  1.21u 4.65  4.9u 4.65  4.91u 9.25  8.2u 9.25  8.21u 4.45  11.9u 4.45  11.91u 9.25
vsink  sink  0  pwl 0 0  5u 0  5.01u 3.3  5.9u 3.3  5.91u 0  12u 0  12.01u 3.3  12.9u 3.3  12.91u 0
vhold  hold  0  pwl 0 0  6u 0  6.01u 3.3  8u 3.3  8.01u 0  13u 0  13.01u 3.3  15u 3.3
.ends
.tran 5n 15u
.control
run
compose chk_t values 0.5u 3u 7u 10u 14u
compose chk_level values 0 2 1 2 1
compose fall_from values 4u 11u
.endc
.include benches/meas/function.ctl
.end
