pacslew delay_parts bench
*------------------------------------------------------------------------------
* delay_parts.sp   the delay's parts and VREF through each state change
*------------------------------------------------------------------------------
.include benches/common/edge.inc
* The probes inside pac_bgr name its schematic's nets. Its flat extraction
* names the same nets xmain_vref_core and xmain_vt_core.
.save v(vin) v(vgh) v(vadd) v(en) v(vflk) v(vghm) v(xdut.vref) v(xdut.vt)
+ v(xdut.xbgr.xmain.vref_core) v(xdut.xbgr.xmain.vt_core) v(xdut.xbgr.nt) v(xdut.xinteg.ramp)

.tran 5n 42u
.control
run
let meas_from = 34u
.endc
.include benches/meas/delay.ctl
.control

*------------------------------------------------------------------------------
* levels before the edge
*------------------------------------------------------------------------------
meas tran dp_vref    avg v(xdut.vref)                  from=33u to=34.9u
meas tran dp_core    avg v(xdut.xbgr.xmain.vref_core)  from=33u to=34.9u
meas tran dp_vtcore  avg v(xdut.xbgr.xmain.vt_core)    from=33u to=34.9u
meas tran dp_vt      avg v(xdut.vt)                    from=33u to=34.9u
meas tran dp_nt      avg v(xdut.xbgr.nt)               from=33u to=34.9u
let vref_v      = dp_vref
let vref_core_v = dp_core
let vt_core_v   = dp_vtcore
let vt_v        = dp_vt
let vrt_v       = dp_nt
echo "vref_v = $&vref_v"
echo "vref_core_v = $&vref_core_v"
echo "vt_core_v = $&vt_core_v"
echo "vt_v = $&vt_v"
echo "vrt_v = $&vrt_v"

*------------------------------------------------------------------------------
* ramp slope and comparator trip
*------------------------------------------------------------------------------
* The ramp is held from TRIP through the fall, so its peak less VREF is the
* comparator's trip error plus its delay times the slope.
let dp_lo = 0.2*dp_vref
let dp_hi = 0.8*dp_vref
let dp_hold = dly_t1 + 4u
meas tran dp_tlo   when v(xdut.xinteg.ramp)=$&dp_lo rise=1 td=$&dly_t1
meas tran dp_thi   when v(xdut.xinteg.ramp)=$&dp_hi rise=1 td=$&dly_t1
meas tran dp_peak  max v(xdut.xinteg.ramp) from=$&dly_t1 to=$&dp_hold
let slope_v_per_us = (dp_hi - dp_lo)/(dp_thi - dp_tlo)/1e6
let trip_err_mv = (dp_peak - dp_vref)*1e3
echo "slope_v_per_us = $&slope_v_per_us"
echo "trip_err_mv = $&trip_err_mv"

*------------------------------------------------------------------------------
* VREF and VT through the state changes
*------------------------------------------------------------------------------
* The window runs from VFLK falling to 1 us after it rises: the comparator and
* the sink amplifier turning on, TRIP, the fall, the hold and the return.
let dp_end = dly_t1 + 6u
meas tran dp_rmax max v(xdut.vref) from=$&dly_t1 to=$&dp_end
meas tran dp_rmin min v(xdut.vref) from=$&dly_t1 to=$&dp_end
meas tran dp_tmax max v(xdut.vt) from=$&dly_t1 to=$&dp_end
meas tran dp_tmin min v(xdut.vt) from=$&dly_t1 to=$&dp_end
let dp_rup = dp_rmax - dp_vref
let dp_rdn = dp_vref - dp_rmin
let dp_tup = dp_tmax - dp_vt
let dp_tdn = dp_vt - dp_tmin
let vref_window_pct = 100*(dp_rup + dp_rdn + abs(dp_rup - dp_rdn))/2/dp_vref
let vt_window_pct = 100*(dp_tup + dp_tdn + abs(dp_tup - dp_tdn))/2/dp_vt
echo "vref_window_pct = $&vref_window_pct"
echo "vt_window_pct = $&vt_window_pct"

* the 100 ns after the edge
let se_t0 = dly_t1
let se_vref = v(xdut.vref)
let se_vt = v(xdut.vt)
.endc
.include benches/meas/settle.ctl
.end
