pacslew rise bench
*------------------------------------------------------------------------------
* rise.sp   VGHM rise from VADD to VGH into 1 nF
*------------------------------------------------------------------------------
.include benches/common/edge.inc
.save v(vin) v(vgh) v(vadd) v(en) v(vflk) v(vghm)

.tran 5n 41u
.control
run
* VGHM held at VADD here
let meas_from = 39.5u
.endc
.include benches/meas/rise.ctl
.end
