vref test, no VREF node to read
*------------------------------------------------------------------------------
* vref_no_node.sp   no VREF node to read
*------------------------------------------------------------------------------
* expect: fail vref_err_pct
xdut   dut
.subckt dut
vvref  vrf  0  pwl 0 0.6  10u 0.6
.ends
.tran 5n 10u
.control
run
compose vref_from values 2u 6u
.endc
.include benches/meas/vref_kick.ctl
.end
