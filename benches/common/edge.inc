*------------------------------------------------------------------------------
* edge.inc   one VFLK period from a cold start
*------------------------------------------------------------------------------
* Enable rises once VIN is up. VFLK falls at 35 us, long after the bandgap
* is ready, and rises again at 40 us with VGHM held at VADD.
.param t_gh = 0
.include benches/common/top.inc

*------------------------------------------------------------------------------
* inputs through 1 kohm, 10 ns edges
*------------------------------------------------------------------------------
ven     en_s    0     pwl 0 0  12u 0  12.01u {vdd}
ren     en_s    en    1k
vvflk   vflk_s  0     pwl 0 {vdd}  35u {vdd}  35.01u 0  40u 0  40.01u {vdd}
rvflk   vflk_s  vflk  1k
