pacslew integ bench
*------------------------------------------------------------------------------
* integ.sp   integrator ramp, comparator and idle current
*------------------------------------------------------------------------------
.param t_run = 35u

* neighbouring blocks, for the block's own configuration
.include spice/pac_bgr.spice
.include spice/pac_sink.spice
.include spice/pac_ls.spice
.include spice/pac_logic.spice

*------------------------------------------------------------------------------
* supplies through their source impedance
*------------------------------------------------------------------------------
* The block's current is read at its own pin. The source current behind
* 0.5 ohm and 1 uF lags the load by 0.5 us and reads several uA too high for
* a microsecond after the comparator turns off.
vin     vin_s   0       pwl 0 0  10u {vdd}
rin     vin_s   vin     0.5
cin     vin     0       1u
vsense  vin     vin_dut 0
vvgh    vgh_s   0       pwl 0 0  10u {vgh}
rvgh    vgh_s   vgh     0.5
cvgh    vgh     0       1u
vvadd   vadd_s  0       pwl 0 0  10u {vadd}
rvadd   vadd_s  vadd    0.5
cvadd   vadd    0       1u

*------------------------------------------------------------------------------
* bias from pac_bgr
*------------------------------------------------------------------------------
* Enable rises once VIN is up, and the bandgap is ready long before t_run.
* IB and IBH go to the blocks that use them, held idle. VGHM sits on VADD.
ven     en_s    0       pwl 0 0  12u 0  12.01u {vdd}
ren     en_s    en      1k
xbgr    vin 0 en vref vt iref1_b ib ibh rdy  pac_bgr
viref1  iref1_b iref1   0
xsink   vin 0 vadd vadd vt ib idle idle done  pac_sink
xls     vin 0 vgh ibh idle gp vghc rail  pac_ls
ridle   idle    0       1k

* route loads as in pac_gpm
cw_vref   vref    0     40f
cw_vt     vt      0     60f
cw_iref1  iref1   0     30f
cw_ib     ib      0     60f
cw_ibh    ibh     0     60f
cw_rdy    rdy     0     20f
cw_trip   trip    0     20f
cw_gp     gp      0     100f
cw_vghc   vghc    0     100f
cw_rail   rail    0     60f

*------------------------------------------------------------------------------
* controls through 1 kohm, 10 ns edges
*------------------------------------------------------------------------------
* A ramp with the comparator on, ended after TRIP with TRIP_RESET 10 ns behind
* CMP_EN, as when VFLK pulses high just after TRIP. Then a ramp with the
* comparator off.
vrun    run_s   0       pwl 0 0  {t_run} 0  {t_run+10n} {vdd}  {t_run+3u} {vdd}  {t_run+3.01u} 0
+                           {t_run+4u} 0  {t_run+4.01u} {vdd}
rrun    run_s   run     1k
vcmp    cmp_s   0       pwl 0 0  {t_run} 0  {t_run+10n} {vdd}  {t_run+3u} {vdd}  {t_run+3.01u} 0
rcmp    cmp_s   cmp_en  1k
vtres   tres_s  0       pwl 0 {vdd}  {t_run-10n} {vdd}  {t_run} 0  {t_run+3.01u} 0  {t_run+3.02u} {vdd}
+                           {t_run+3.99u} {vdd}  {t_run+4u} 0
rtres   tres_s  trip_reset  1k
cw_run    run     0     20f
cw_cmp    cmp_en  0     20f
cw_tres   trip_reset  0 20f

*------------------------------------------------------------------------------
* device under test and its next stage
*------------------------------------------------------------------------------
* pac_logic sits in its delay state (VFLK low), so TRIP sees the input it
* drives in the circuit. Its own outputs go to their route loads only.
xdut    vin_dut 0 iref1 vref run cmp_en trip trip_reset  pac_integ
vvflk   vflk    0       0
rvflk   vflk    vflk_l  1k
xlogic  vin 0 en vflk_l trip idle rdy run_l cmp_l amp_l sink_l hold_l psw_l zero_l tres_l  pac_logic
cl_run    run_l   0     20f
cl_cmp    cmp_l   0     20f
cl_amp    amp_l   0     40f
cl_sink   sink_l  0     40f
cl_hold   hold_l  0     40f
cl_psw    psw_l   0     40f
cl_zero   zero_l  0     40f
cl_tres   tres_l  0     20f

.tran 1n 41u 0 2n
.control
run
let kick_from = 34.5u
let kick_ramp = v(xdut.ramp)
.endc
.include benches/meas/ramp_kick.ctl
.control

*------------------------------------------------------------------------------
* ramp and comparator
*------------------------------------------------------------------------------
meas tran v_supply find v(vin) at=34u
let half = v_supply/2
meas tran t_start when v(run)=$&half rise=1
meas tran t_cross when v(xdut.ramp)=v(vref) rise=1 td=$&t_start
meas tran t_trip when v(trip)=$&half rise=1 td=$&t_start
meas tran vref_v find v(vref) at=34.9u
meas tran vref_cross find v(vref) at=$&t_cross
let ramp_us = (t_cross - t_start)*1e6
let cmp_delay_ns = (t_trip - t_cross)*1e9
let vref_err_mv = (vref_cross - vref_v)*1e3

* ramp above VREF when TRIP rises, which the offset moves
meas tran ramp_trip find v(xdut.ramp) at=$&t_trip
meas tran vref_trip find v(vref) at=$&t_trip
let trip_level_mv = (ramp_trip - vref_trip)*1e3

* TRIP before the crossing would end the delay early
let early_to = t_start + 1.3u
meas tran trip_early_v max v(trip) from=$&t_start to=$&early_to

* OUT1 released after the start-up hold
meas tran t_hold when v(xdut.holdb)=$&half fall=1 td=$&t_start
let hold_ns = (t_hold - t_start)*1e9

* TRIP_RESET clears TRIP well before the release timer would
meas tran t_reset when v(trip_reset)=$&half rise=1 td=$&t_trip
meas tran t_clear when v(trip)=$&half fall=1 td=$&t_trip
let trip_clear_ns = (t_clear - t_reset)*1e9

* K1 gate disturbance while the comparator turns on
let before = t_start - 0.1u
let settle = t_start + 1.5u
meas tran iref1_0 find v(iref1) at=$&before
meas tran iref1_hi max v(iref1) from=$&t_start to=$&settle
meas tran iref1_lo min v(iref1) from=$&t_start to=$&settle
let iref1_up_mv = (iref1_hi - iref1_0)*1e3
let iref1_down_mv = (iref1_0 - iref1_lo)*1e3

let at_a = t_start + 0.8u
let at_b = t_start + 1.6u
meas tran v_a find v(xdut.ramp) at=$&at_a
meas tran v_b find v(xdut.ramp) at=$&at_b
let slope_v_per_us = (v_b - v_a)/0.8

* ramp per I_REF1 with the comparator off, which the K1 mirror and C_E set
meas tran t_free when v(run)=$&half rise=2
let free_a = t_free + 0.3u
let free_b = t_free + 0.9u
meas tran w_a find v(xdut.ramp) at=$&free_a
meas tran w_b find v(xdut.ramp) at=$&free_b
meas tran i_ref avg i(viref1) from=$&free_a to=$&free_b
let slope_per_iref1 = -(w_b - w_a)/0.6/(i_ref*1e6)

*------------------------------------------------------------------------------
* currents
*------------------------------------------------------------------------------
let run_end = t_start + 2.99u
let reset_a = t_start + 3.5u
let reset_b = t_start + 3.99u
meas tran i_idle avg i(vsense) from=34u to=34.99u
meas tran i_on avg i(vsense) from=$&at_a to=$&at_b
meas tran i_reset avg i(vsense) from=$&reset_a to=$&reset_b
meas tran i_run avg i(vsense) from=$&free_a to=$&free_b
let idle_ua = i_idle*1e6
let idle_reset_ua = i_reset*1e6
let idle_run_ua = i_run*1e6
let cmp_on_ua = (i_on - i_run)*1e6

echo "ramp_us = $&ramp_us"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "trip_level_mv = $&trip_level_mv"
echo "vref_v = $&vref_v"
echo "vref_err_mv = $&vref_err_mv"
echo "idle_ua = $&idle_ua"
echo "idle_reset_ua = $&idle_reset_ua"
echo "idle_run_ua = $&idle_run_ua"
echo "cmp_on_ua = $&cmp_on_ua"
echo "slope_v_per_us = $&slope_v_per_us"
echo "slope_per_iref1 = $&slope_per_iref1"
echo "trip_early_v = $&trip_early_v"
echo "hold_ns = $&hold_ns"
echo "trip_clear_ns = $&trip_clear_ns"
echo "iref1_up_mv = $&iref1_up_mv"
echo "iref1_down_mv = $&iref1_down_mv"
.endc
.end
