pacslew startup bench
*------------------------------------------------------------------------------
* startup.sp   VREF settling after a 10 us VIN ramp
*------------------------------------------------------------------------------

*==============================================================================
* supplies
*==============================================================================
vsup   vsrc    0     pwl(0 0 10u {vdd})
rsup   vsrc    vin   0.5
cvin   vin     0     1u
vghs   vghsrc  0     pwl(0 0 10u {vgh})
rgh    vghsrc  vgh   0.5
cvgh   vgh     0     1u
vadds  vaddsrc 0     pwl(0 0 10u {vadd})
rvadd  vaddsrc vadd  0.5
cvadd  vadd    0     1u

* enable follows VIN
ren    vin     en    1k

*==============================================================================
* block
*==============================================================================
xdut   vin  0  en  vref  vt  iref1  ib  ibh  rdy  pac_bgr

*==============================================================================
* neighbours
*==============================================================================
* pac_integ takes I_REF1 and VREF, pac_sink VT and IB, pac_ls IBH, all held
* in the state pac_logic keeps while RDY is low: comparator off, ramp in
* reset, sink amplifier off, shifter holding GP high.
rrun   0       run     1k
rcmp   0       cmp_en  1k
raen   0       amp_en  1k
rsnk   0       sink    1k
rpsw   0       psw     1k
xinteg vin  0  iref1  vref  run  cmp_en  trip trip_reset                 pac_integ
rtres  vin     trip_reset  1k
xsink  vin  0  vgh  vadd  vt  ib  amp_en  sink  done          pac_sink
xls    vin  0  vgh  ibh  psw  gp  vghc rail                        pac_ls

* wire loads as in pac_gpm
cw_vref   vref   0  40f
cw_vt     vt     0  60f
cw_iref1  iref1  0  30f
cw_ib     ib     0  60f
cw_ibh    ibh    0  60f
cw_rdy    rdy    0  20f

.tran 20n 80u 0 100n
.control
run
let su_final = 78e-6

*------------------------------------------------------------------------------
* ready against VREF
*------------------------------------------------------------------------------
meas tran su_rdy when v(rdy)=1.5 rise=1
meas tran su_vrdy find v(vref) at=su_rdy
meas tran su_vfin find v(vref) at=78e-6
let t_rdy_us = su_rdy*1e6
let vref_rdy_err_pct = 100*abs(su_vrdy - su_vfin)/su_vfin
echo "t_rdy_us = $&t_rdy_us"
echo "vref_rdy_err_pct = $&vref_rdy_err_pct"
.endc
.include benches/meas/startup.ctl
.end
