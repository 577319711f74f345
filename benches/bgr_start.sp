pacslew bgr_start bench
*------------------------------------------------------------------------------
* bgr_start.sp   bandgap start-up from a VIN ramp or from enable
*------------------------------------------------------------------------------

.param tramp   = 10u
.param from_en = 0
.param ten     = {tramp + 10u}
.param tstop   = {ten + 50u}

*==============================================================================
* supplies
*==============================================================================
vsup   vsrc    0     pwl(0 0 {tramp} {vdd})
rsup   vsrc    vin   0.5
cvin   vin     0     1u
vghs   vghsrc  0     pwl(0 0 {tramp} {vgh})
rgh    vghsrc  vgh   0.5
cvgh   vgh     0     1u
vadds  vaddsrc 0     pwl(0 0 {tramp} {vadd})
rvadd  vaddsrc vadd  0.5
cvadd  vadd    0     1u

* enable follows VIN, or rises 10 us after the ramp
vens   ensrc   0     pwl(0 0 {tramp} {vdd*(1 - from_en)} {ten} {vdd*(1 - from_en)} {ten + 10n} {vdd})
ren    ensrc   en    1k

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

* A 100 ns step limit follows the core after a late Enable. At 2 us, the
* limit the 1 ms ramp had before, RDY toggled on the time step alone at
* fast_hot.
.tran 10n {tstop} 0 100n
.control
run
let st_span = 10e-6
let st_floor = 0.3

*------------------------------------------------------------------------------
* ready against VREF, and the detectors when RDY stays low
*------------------------------------------------------------------------------
let st_end = length(time) - 1
let st_vfin = v(vref)[st_end]
let st_rdy_top = vecmax(v(rdy))
if st_rdy_top gt 1.5
  meas tran st_trdy when v(rdy)=1.5 rise=1
  meas tran st_vrdy find v(vref) at=st_trdy
  let vref_rdy_err_pct = 100*abs(st_vrdy - st_vfin)/st_vfin
  echo "vref_rdy_err_pct = $&vref_rdy_err_pct"
else
  let ok_v = v(xdut.xmain.ok)[st_end]
  let aok_v = v(xdut.xmain.aok)[st_end]
  let vokb_v = v(xdut.xmain.vokb)[st_end]
  echo "ok_v = $&ok_v"
  echo "aok_v = $&aok_v"
  echo "vokb_v = $&vokb_v"
end
.endc
.include benches/meas/started.ctl
.end
