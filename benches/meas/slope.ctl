*------------------------------------------------------------------------------
* slope.ctl   VGHM falling slope, 90% to 10% of VGH to VADD
*------------------------------------------------------------------------------
* The bench sets meas_from while VGHM still sits at VGH before the fall.
.control
meas tran slp_vgh find v(vgh) at=$&meas_from
meas tran slp_vadd find v(vadd) at=$&meas_from
let slp_swing = slp_vgh - slp_vadd
let slp_v90 = slp_vadd + 0.9*slp_swing
let slp_v10 = slp_vadd + 0.1*slp_swing
meas tran slp_t90 when v(vghm)=$&slp_v90 fall=1 td=$&meas_from
meas tran slp_t10 when v(vghm)=$&slp_v10 fall=1 td=$&meas_from
let slope_v_per_us = 0.8*slp_swing/(slp_t10 - slp_t90)*1e-6
echo "slope_v_per_us = $&slope_v_per_us"
.endc
