pacslew shutdown bench
*------------------------------------------------------------------------------
* shutdown.sp   supply current with Enable low
*------------------------------------------------------------------------------
* VGH and VADD come up after VIN with Enable low, so GP must hold M_P off
* through the whole ramp.
.param t_gh = 15u
.include benches/common/top.inc
.save v(vin) v(vgh) v(vadd) v(vghm) i(vvin) i(vvgh) i(vvadd)

ven     en_s    0     0
ren     en_s    en    1k
vvflk   vflk_s  0     {vdd}
rvflk   vflk_s  vflk  1k

.tran 20n 60u
.control
run
let sd_from = 45u
let sd_to   = 60u
.endc
.include benches/meas/shutdown.ctl
.end
