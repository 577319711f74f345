pacslew rise bench
*------------------------------------------------------------------------------
* rise.sp   VGHM rise from VADD to VGH
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
vvin   vin_s   0       {vdd}
rvin   vin_s   vin     0.5
cvin   vin     0       1u
vvadd  vadd_s  0       {vadd}
rvadd  vadd_s  vadd    0.5
cvadd  vadd    0       1u
vvgh   vgh_s   0       {vgh}
rvgh   vgh_s   vgh     0.5
cvgh   vgh     0       1u

*------------------------------------------------------------------------------
* bias
*------------------------------------------------------------------------------
* Ideal stand-in for pac_bgr's IBH = VREF/R_H, with R_H on the same poly
* segment as the shifter's ratio
vref   vref    0       0.6
vmrh   vref    rh0     0
xrh1   rh0     rh1     0     sky130_fd_pr__res_high_po_0p35  l=322
xrh2   rh1     0       0     sky130_fd_pr__res_high_po_0p35  l=322
fibh   ibh     0       vmrh  1

*------------------------------------------------------------------------------
* logic inputs
*------------------------------------------------------------------------------
* VGHM starts held at VADD; hold falls at 10 us and psw rises 20 ns later
vzero  zero_s  0       0
rzero  zero_s  zero    1k
vhold  hold_s  0       pwl(0 {vdd}  10u {vdd}  10.01u 0)
rhold  hold_s  hold    1k
vpsw   psw_s   0       pwl(0 0  10.02u 0  10.03u {vdd})
rpsw   psw_s   psw     1k

*------------------------------------------------------------------------------
* blocks and load
*------------------------------------------------------------------------------
xls    vin 0 vgh ibh psw gp vghc  pac_ls
xout   vgh vadd vghm 0 gp vghc hold zero  pac_out
cload  vghm    0       1n

.tran 0.2n 11u 0 2n

.control
save v(vgh) v(vadd) v(vghm) v(psw) v(gp)
run

*------------------------------------------------------------------------------
* measurement
*------------------------------------------------------------------------------
meas tran vadd_start find v(vghm) at=9.9u
meas tran vgh_start find v(vgh) at=9.9u
let level10 = vadd_start + 0.1*(vgh_start - vadd_start)
let level90 = vadd_start + 0.9*(vgh_start - vadd_start)
meas tran t10 when v(vghm)=$&level10 rise=1 td=10u
meas tran t90 when v(vghm)=$&level90 rise=1 td=10u
let rise = (t90 - t10)*1e9
echo "rise_ns = $&rise"
.endc
.end
