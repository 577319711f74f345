start-up verdict test, settled core
*------------------------------------------------------------------------------
* started_yes.sp   VREF settled at 0.6 V, RDY high
*------------------------------------------------------------------------------
* expect: started 1 0
vvin  vin  0    3.3
vvref vref 0    pwl 0 0 10u 0.6 40u 0.6
vrdy  rdy  0    pwl 0 0 12u 0 12.1u 3.3
.tran 10n 40u
.control
run
let st_span = 10e-6
let st_floor = 0.3
.endc
.include benches/meas/started.ctl
.end
