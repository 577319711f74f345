start-up verdict test, RDY never rises
*------------------------------------------------------------------------------
* started_no_rdy.sp   VREF settled but RDY stays low
*------------------------------------------------------------------------------
* expect: started 0 0
vvin  vin  0    3.3
vvref vref 0    pwl 0 0 10u 0.6 40u 0.6
vrdy  rdy  0    0
.tran 10n 40u
.control
run
let st_span = 10e-6
let st_floor = 0.3
.endc
.include benches/meas/started.ctl
.end
