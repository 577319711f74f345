*------------------------------------------------------------------------------
* rise.ctl   VGHM rise, 10% to 90% of VADD to VGH
*------------------------------------------------------------------------------
* The bench sets meas_from while VGHM still sits at VADD before the rise.
.control
meas tran ris_vgh find v(vgh) at=$&meas_from
meas tran ris_vadd find v(vadd) at=$&meas_from
let ris_swing = ris_vgh - ris_vadd
let ris_v10 = ris_vadd + 0.1*ris_swing
let ris_v90 = ris_vadd + 0.9*ris_swing
meas tran ris_t10 when v(vghm)=$&ris_v10 rise=1 td=$&meas_from
meas tran ris_t90 when v(vghm)=$&ris_v90 rise=1 td=$&meas_from
let rise_ns = (ris_t90 - ris_t10)*1e9
echo "rise_ns = $&rise_ns"
.endc
