pacslew slope bench
*------------------------------------------------------------------------------
* slope.sp   VGHM falling slope into 1 nF
*------------------------------------------------------------------------------
.include benches/common/edge.inc
.save v(vin) v(vgh) v(vadd) v(en) v(vflk) v(vghm)

.tran 5n 39.5u
.control
run
* VGHM still sits at VGH here, whatever the delay
let meas_from = 36u
.endc
.include benches/meas/slope.ctl
.end
