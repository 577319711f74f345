start-up verdict test, core stuck at zero
*------------------------------------------------------------------------------
* started_stuck.sp   VREF settled near GND, RDY low
*------------------------------------------------------------------------------
* expect: started 0 0
vvin  vin  0    3.3
vvref vref 0    0.02
vrdy  rdy  0    0
.tran 10n 40u
.control
run
let st_span = 10e-6
let st_floor = 0.3
.endc
.include benches/meas/started.ctl
.end
