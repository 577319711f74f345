vref test, settled value read before the edge, not at the start
*------------------------------------------------------------------------------
* vref_late_settle.sp   settled value read before the edge, not at the start
*------------------------------------------------------------------------------
* expect: vref_err_pct 5 0.5
xdut   dut
.subckt dut
vvref  vref  0  pwl 0 0.3  1u 0.3  1.5u 0.6  2.03u 0.6  2.04u 0.57  2.07u 0.57  2.08u 0.6  10u 0.6
.ends
.tran 5n 10u
.control
run
compose vref_from values 2u 6u
.endc
.include benches/meas/vref_kick.ctl
.end
