pacslew rise bench
*------------------------------------------------------------------------------
* rise.sp   VGHM rise from VADD to VGH into 1 nF
*------------------------------------------------------------------------------
.include benches/common/edge.inc
.save v(vin) v(vgh) v(vadd) v(en) v(vflk) v(vghm)

* 1 ns steps: at 5 ns, ngspice crossed DONE_L's set and TRIP_L's reset in one
* step at fast_cold (pac_bgr extracted), and TRIP_L fell with no reset input,
* which restarted the delay; at 1 ns the latch holds and VGHM rises on VFLK.
.tran 1n 41u
.control
run
* VGHM held at VADD here
let meas_from = 39.5u
.endc
.include benches/meas/rise.ctl
.end
