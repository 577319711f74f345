pm test, two-pole loop, first point worse
*------------------------------------------------------------------------------
* pm_two_pole_a.sp   known phase margin, worst in loopgain_a
*------------------------------------------------------------------------------
* T(s) = 1000/((1+s/p1)(1+s/p2)), p1 = 1 krad/s. With p2 = 1 Mrad/s the
* margin is 180 - atan(wc/p1) - atan(wc/p2) where |T(wc)| = 1: 51.90 deg.
* With p2 = 3 Mrad/s it is 72.44 deg.
* expect: pm_deg 51.90 0.3
va   in   0    dc 0 ac 1
ea1  a1   0    in 0 1000
ra1  a1   b1   1k
ca1  b1   0    {1/(1e3*1e3)}
eb1  c1   0    b1 0 1
rb1  c1   d1   1k
cb1  d1   0    {1/(1e6*1e3)}
ra2  a1   b2   1k
ca2  b2   0    {1/(1e3*1e3)}
eb2  c2   0    b2 0 1
rb2  c2   d2   1k
cb2  d2   0    {1/(3e6*1e3)}
.ac dec 200 1 1e9
.control
run
let loopgain_a = v(d1)
let loopgain_b = v(d2)
.endc
.include benches/meas/pm.ctl
.end
