start-up verdict test, core still moving
*------------------------------------------------------------------------------
* started_moving.sp   VREF still 5% short at the end, RDY high
*------------------------------------------------------------------------------
* expect: started 0 0
vvin  vin  0    3.3
vvref vref 0    pwl 0 0 10u 0.5 40u 0.57
vrdy  rdy  0    pwl 0 0 12u 0 12.1u 3.3
.tran 10n 40u
.control
run
let st_span = 10e-6
let st_floor = 0.3
.endc
.include benches/meas/started.ctl
.end
