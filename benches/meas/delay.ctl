*------------------------------------------------------------------------------
* delay.ctl   falling-edge delay from VFLK to VGHM
*------------------------------------------------------------------------------
* The bench sets meas_from before the VFLK falling edge it means.
.control
meas tran dly_top max v(vflk)
let dly_half = dly_top/2
meas tran dly_t1 when v(vflk)=$&dly_half fall=1 td=$&meas_from
meas tran dly_vgh find v(vgh) at=$&dly_t1
let dly_level = dly_vgh - 0.1
meas tran dly_t2 when v(vghm)=$&dly_level fall=1 td=$&dly_t1
let delay_us = (dly_t2 - dly_t1)*1e6
echo "delay_us = $&delay_us"
.endc
