vref test, 10% kick, then 4%
*------------------------------------------------------------------------------
* vref_first_larger.sp   10% kick, then 4%
*------------------------------------------------------------------------------
* expect: vref_err_pct 10 0.5
xdut   dut
.subckt dut
vvref  vref  0  pwl 0 0.6  1.5u 0.6  1.51u 0.48  1.55u 0.48  1.56u 0.6  2.03u 0.6  2.04u 0.54  2.07u 0.54  2.08u 0.6  6.03u 0.6  6.04u 0.624  6.07u 0.624  6.08u 0.6  10u 0.6
.ends
.tran 5n 10u
.control
run
compose vref_from values 2u 6u
.endc
.include benches/meas/vref_kick.ctl
.end
