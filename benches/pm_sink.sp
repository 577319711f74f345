pacslew pm_sink bench
*------------------------------------------------------------------------------
* pm_sink.sp   phase margin of the sink loop into 1 nF
*------------------------------------------------------------------------------

.param v90 = {vadd + 0.9*(vgh - vadd)}
.param v10 = {vadd + 0.1*(vgh - vadd)}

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
* bias from pac_bgr
*------------------------------------------------------------------------------
* Each sink copy takes VT and IB from a pac_bgr of its own, whose other
* outputs run into an idle pac_integ and pac_ls.
.subckt pm_sink_bias vin vgh vt ib
ren    vin     en      1k
rrun   0       run     1k
rcmp   0       cmp_en  1k
rpsw   0       psw     1k
xbgr   vin 0 en vref vt iref1 ib ibh rdy a a b b amp amp nt nt nh nh vg vg vref vt  pac_bgr_main
xinteg vin  0  iref1  vref  run  cmp_en  trip trip_reset      pac_integ
rtres  vin     trip_reset  1k
xls    vin  0  vgh  ibh  psw  gp  vghc rail             pac_ls
cw_vt  vt      0       60f
cw_ib  ib      0       60f
.ends pm_sink_bias
xba    vin  vgh  vt_a  ib_a  pm_sink_bias
xbb    vin  vgh  vt_b  ib_b  pm_sink_bias
xbc    vin  vgh  vt_c  ib_c  pm_sink_bias
xbi    vin  vgh  vt_i  ib_i  pm_sink_bias

*------------------------------------------------------------------------------
* logic inputs
*------------------------------------------------------------------------------
raen   vin     amp_en  1k
rsnk   vin     sink    1k
rsnkl  0       sinkl   1k
raeni  0       aen_i   1k

*------------------------------------------------------------------------------
* loops, each broken at the amplifier input
*------------------------------------------------------------------------------
* DC closes through the inductor, the test signal enters through the capacitor.
vinj   inj     0       dc 0 ac 1

* sink on, VGHM at the 90% point
vgha   vgha_s  0       {v90}
lgha   vgha_s  vghm_a  1e6
cla    vghm_a  0       1n
xa     vin 0 vghm_a vadd vt_a ib_a amp_en sink done_a fba_amp fba_rs 0 pac_sink_core
lbra   fba_rs  fba_amp 1e6
cbra   inj     fba_amp 1

* sink on, VGHM at the 10% point
vghb   vghb_s  0       {v10}
lghb   vghb_s  vghm_b  1e6
clb    vghm_b  0       1n
xb     vin 0 vghm_b vadd vt_b ib_b amp_en sink done_b fbb_amp fbb_rs 0 pac_sink_core
lbrb   fbb_rs  fbb_amp 1e6
cbrb   inj     fbb_amp 1

* sink off, current in the dummy cascode
vghc   vghc_s  0       {v90}
lghc   vghc_s  vghm_c  1e6
clc    vghm_c  0       1n
xc     vin 0 vghm_c vadd vt_c ib_c amp_en sinkl done_c fbc_amp fbc_rs 0 pac_sink_core
lbrc   fbc_rs  fbc_amp 1e6
cbrc   inj     fbc_amp 1

* DONE loads
xmlan  donel_a done_a  0     0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmlap  donel_a done_a  vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmlbn  donel_b done_b  0     0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmlbp  donel_b done_b  vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmlcn  donel_c done_c  0     0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmlcp  donel_c done_c  vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* whole block, idle
rghi   vgh     vghm_i  1k
xidle  vin 0 vghm_i vadd vt_i ib_i aen_i sinkl done_i pac_sink

* pac_bgr only biases the sink here. With four copies of its flat extraction
* no operating point was found at slow_hot, even with the hints below (every
* search failed, and the transient one left no loop gain), so this deck
* places pac_bgr_main, connected as pac_bgr connects it, from pac_bgr's
* schematic.
.include spice/pac_bgr.spice

* pac_bgr has a zero-current state too, so each mirror gate gets a hint.
* At fast_hot the operating point search still fails with it.
* The ready latch holds either state at DC, so its capacitor gets a hint of
* the ready state too.
* Since VT reaches the sink amplifier through its 4 pF filter, the search at
* slow_hot fails without a hint of VT on both sides of the filter.
.nodeset v(xba.vg)={vdd - 1.2} v(xbb.vg)={vdd - 1.2} v(xbc.vg)={vdd - 1.2}
+ v(xbi.vg)={vdd - 1.2}
+ v(xba.xbgr.tm)={vdd} v(xbb.xbgr.tm)={vdd} v(xbc.xbgr.tm)={vdd} v(xbi.xbgr.tm)={vdd}
+ v(vt_a)=0.6 v(vt_b)=0.6 v(vt_c)=0.6 v(vt_i)=0.6
+ v(xa.vtf)=0.6 v(xb.vtf)=0.6 v(xc.vtf)=0.6 v(xidle.xcore.vtf)=0.6

.ac dec 40 1 10g

.control
run

*------------------------------------------------------------------------------
* measurement
*------------------------------------------------------------------------------
let ta = -v(fba_rs)/v(fba_amp)
let tb = -v(fbb_rs)/v(fbb_amp)
let tc = -v(fbc_rs)/v(fbc_amp)
let maga = db(ta)
let magb = db(tb)
let magc = db(tc)
let pha = 180/pi*cph(ta)
let phb = 180/pi*cph(tb)
let phc = 180/pi*cph(tc)
meas ac fua when maga=0 fall=1
meas ac fub when magb=0 fall=1
meas ac fuc when magc=0 fall=1
meas ac pua find pha at=fua
meas ac pub find phb at=fub
meas ac puc find phc at=fuc
meas ac dca find maga at=10
meas ac ph0 find pha at=10
let pm90 = 180 + pua
let pm10 = 180 + pub
let pmdummy = 180 + puc
let pm = pm90
if pm10 < pm
  let pm = pm10
end
if pmdummy < pm
  let pm = pmdummy
end
let ugf_mhz = fua/1e6
echo "pm_90_deg = $&pm90"
echo "pm_10_deg = $&pm10"
echo "pm_dummy_deg = $&pmdummy"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dca"
echo "pm_deg = $&pm"
.endc
.end
