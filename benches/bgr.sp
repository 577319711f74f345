pacslew bgr bench
*------------------------------------------------------------------------------
* bgr.sp   pac_bgr idle levels with its neighbours' loads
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
* block, its supply and outputs through ammeters
*==============================================================================
vmvin  vin     vin_b   0
xdut   vin_b  0  en  vref  vt  iref1_b  ib_b  ibh_b  rdy  pac_bgr
vmr    iref1   iref1_b  0
vmb    ib      ib_b     0
vmh    ibh     ibh_b    0

*==============================================================================
* neighbours
*==============================================================================
* pac_integ takes I_REF1 and VREF, pac_sink VT and IB, pac_ls IBH. They sit
* in the state pac_logic keeps while RDY is low, and from 60 us, long after
* RDY, in the state a delay starts in: comparator on, ramp in reset, sink
* amplifier on and steered into its dummy, shifter pulling GP low.
vdelay delay_s 0       pwl(0 0  60u 0  60.01u {vdd})
vreset reset_s 0       pwl(0 {vdd}  60u {vdd}  60.01u 0)
rrun   0       run     1k
rcmp   delay_s cmp_en  1k
raen   delay_s amp_en  1k
rsnk   0       sink    1k
rpsw   delay_s psw     1k
xinteg vin  0  iref1  vref  run  cmp_en  trip trip_reset                 pac_integ
rtres  reset_s trip_reset  1k
xsink  vin  0  vgh  vadd  vt  ib  amp_en  sink  done          pac_sink
xls    vin  0  vgh  ibh  psw  gp  vghc rail                        pac_ls

* wire loads as in pac_gpm
cw_vref   vref   0  40f
cw_vt     vt     0  60f
cw_iref1  iref1  0  30f
cw_ib     ib     0  60f
cw_ibh    ibh    0  60f
cw_rdy    rdy    0  20f

.tran 50n 150u 0 200n
.control
run

*------------------------------------------------------------------------------
* measurement
*------------------------------------------------------------------------------
meas tran vref_v  avg v(vref)   from=130u to=150u
meas tran vt_v    avg v(vt)     from=130u to=150u
meas tran iref1_a avg i(vmr)    from=130u to=150u
meas tran ib_a    avg i(vmb)    from=130u to=150u
meas tran ibh_a   avg i(vmh)    from=130u to=150u
meas tran ivin_a  avg i(vmvin)  from=130u to=150u
meas tran rdy_v   avg v(rdy)    from=130u to=150u
let iref1_ua = iref1_a*1e6
let ib_ua    = ib_a*1e6
let ibh_ua   = ibh_a*1e6
let ivin_ua  = ivin_a*1e6
echo "vref_v = $&vref_v"
echo "vt_v = $&vt_v"
echo "iref1_ua = $&iref1_ua"
echo "ib_ua = $&ib_ua"
echo "ibh_ua = $&ibh_ua"
echo "ivin_ua = $&ivin_ua"
echo "rdy_v = $&rdy_v"
.endc
.end
