*------------------------------------------------------------------------------
* ramp_kick.ctl   ramp step at RUN, extrapolated from its linear part
*------------------------------------------------------------------------------
* The bench sets kick_from before the RUN rising edge it means, and the vector
* kick_ramp to the ramp node. The linear part runs from 30% to 70% of VREF.
.control
meas tran kick_top max v(run) from=$&kick_from
let kick_half = kick_top/2
meas tran kick_t0 when v(run)=$&kick_half rise=1 td=$&kick_from
meas tran kick_vref find v(vref) at=$&kick_t0
let kick_lo = 0.3*kick_vref
let kick_hi = 0.7*kick_vref
meas tran kick_t1 when kick_ramp=$&kick_lo rise=1 td=$&kick_t0
meas tran kick_t2 when kick_ramp=$&kick_hi rise=1 td=$&kick_t0
let kick_slope = (kick_hi - kick_lo)/(kick_t2 - kick_t1)
let kick_step = kick_lo - kick_slope*(kick_t1 - kick_t0)
let ramp_kick_pct = 100*kick_step/kick_vref
echo "ramp_kick_pct = $&ramp_kick_pct"
.endc
