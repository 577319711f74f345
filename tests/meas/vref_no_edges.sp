vref test, no edge list
*------------------------------------------------------------------------------
* vref_no_edges.sp   no edge list
*------------------------------------------------------------------------------
* expect: fail vref_err_pct
xdut   dut
.subckt dut
vvref  vref  0  pwl 0 0.6  10u 0.6
.ends
.tran 5n 10u
.control
run

.endc
.include benches/meas/vref_kick.ctl
.end
