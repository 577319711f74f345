*------------------------------------------------------------------------------
* started.ctl   bandgap start-up verdict
*------------------------------------------------------------------------------
* Started means VREF settled within 1% over the last st_span seconds, above
* st_floor (the core's zero-current state sits near GND), with RDY high.
.control
let st_last = length(time) - 1
let st_early = time[st_last] - st_span
meas tran st_v0 find v(vref) at=$&st_early
let st_v1 = v(vref)[st_last]
let st_rdy = v(rdy)[st_last]
let st_vin = v(vin)[st_last]
let started = (abs(st_v1 - st_v0) le 0.01*st_v1) and (st_v1 ge st_floor) and (st_rdy ge st_vin/2)
echo "started = $&started"
.endc
