*------------------------------------------------------------------------------
* top.inc   supplies, load and GPM for the whole-circuit benches
*------------------------------------------------------------------------------
* The including deck sets t_gh, the start of the VGH and VADD ramps.
.include spice/pac_gpm.spice

*------------------------------------------------------------------------------
* supplies through their source impedance
*------------------------------------------------------------------------------
vvin    vin_s   0     pwl 0 0  10u {vdd}
rvin    vin_s   vin   0.5
cvin    vin     0     1u
vvgh    vgh_s   0     pwl 0 0  {t_gh + 1n} 0  {t_gh + 10u} {vgh}
rvgh    vgh_s   vgh   0.5
* charge-pump capacitor
cvgh    vgh     0     1u
vvadd   vadd_s  0     pwl 0 0  {t_gh + 1n} 0  {t_gh + 10u} {vadd}
rvadd   vadd_s  vadd  0.5
cvadd   vadd    0     1u

*------------------------------------------------------------------------------
* device under test and gate-driver load
*------------------------------------------------------------------------------
xdut    vin vadd vgh 0 en vflk vghm  pac_gpm
cload   vghm    0     1n
