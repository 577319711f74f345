*------------------------------------------------------------------------------
* startup.ctl   VREF error 20 us after the VIN ramp starts
*------------------------------------------------------------------------------
* The bench starts its VIN ramp at t = 0 and sets su_final to a time at
* which VREF has settled.
.control
meas tran su_at20 find v(vref) at=20e-6
meas tran su_end find v(vref) at=$&su_final
let vref_err_pct = 100*abs(su_at20 - su_end)/su_end
echo "vref_err_pct = $&vref_err_pct"
.endc
