pacslew pm_vref_buf bench
*------------------------------------------------------------------------------
* pm_vref_buf.sp   phase margin of the VREF buffer
*------------------------------------------------------------------------------

*==============================================================================
* one copy of the block, cut between drive and sense
*==============================================================================
* Every copy has supplies of its own, so the large swings of the current
* injection cannot reach another copy through a shared net.
.subckt pm_vref_buf_copy vref sense
vvin   vin_s   0     {vdd}
rvin   vin_s   vin   0.5
cvin   vin     0     1u
vvadd  vadd_s  0     {vadd}
rvadd  vadd_s  vadd  0.5
cvadd  vadd    0     1u
vvgh   vgh_s   0     {vgh}
rvgh   vgh_s   vgh   0.5
cvgh   vgh     0     1u
ren    vin     en    1k

xbgr   vin 0 en vref vt iref1 ib ibh rdy a a b b amp amp nt nt nh nh vg vg sense vt  pac_bgr_main

* neighbours at the start of a delay: comparator on, sink amplifier on and
* steered, shifter pulling GP low
rrun   0       run   1k
rcmp   vin     cmp   1k
raen   vin     aen   1k
rsnk   0       snk   1k
rpsw   vin     psw   1k
xinteg vin 0 iref1 vref run cmp trip trip_reset              pac_integ
rtres  0       trip_reset  1k
xsink  vin 0 vgh vadd vt ib aen snk done          pac_sink
xls    vin 0 vgh ibh psw gp vghc rail                  pac_ls
.ends pm_vref_buf_copy

.subckt pm_vref_buf_bare vref sense
vvin   vin_s   0     {vdd}
rvin   vin_s   vin   0.5
cvin   vin     0     1u
ren    vin     en    1k

xbgr   vin 0 en vref vt iref1 ib ibh rdy a a b b amp amp nt nt nh nh vg vg sense vt  pac_bgr_main

* bare pins still carry their current, through one diode each
xd1    iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16  ad=0.58  as=0.58  pd=4.58   ps=4.58
xd2    ib     ib     vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=20  l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58
xd3    ibh    ibh    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=20  l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58
.ends pm_vref_buf_bare

*==============================================================================
* loop cuts
*==============================================================================
* The loop is cut between the VREF port and the buffer's feedback gate. Tian's method needs a series voltage
* and a current into the driving side. Each goes into a copy of its own, so
* that one AC run on one operating point serves both and the loop stays
* closed at DC. Copies v and i carry the real neighbours, w and j bare pins.
xv     dv  sv  pm_vref_buf_copy
viv    sv  dv  dc 0 ac 1
xi     di  si  pm_vref_buf_copy
vii    si  di  dc 0 ac 0
iii    0   di  dc 0 ac 1
xw     dw  sw  pm_vref_buf_bare
viw    sw  dw  dc 0 ac 1
xj     dj  sj  pm_vref_buf_bare
vij    sj  dj  dc 0 ac 0
iij    0   dj  dc 0 ac 1

* The loops are cut at nets of pac_bgr_main that the flat extraction of
* pac_bgr does not bring out, so this deck simulates pac_bgr's schematic
* whichever view the configuration takes for the block.
.include spice/pac_bgr.spice

* The block has a zero-current state too. Hints on each mirror gate and core
* VREF node keep the operating point search out of it and of a state with
* the core railed, which it entered at slow_hot. The ready latch holds either
* state at DC, so its capacitor gets a hint of the ready state.
.nodeset v(xv.vg)={vdd - 1.1} v(xi.vg)={vdd - 1.1} v(xw.vg)={vdd - 1.1}
+ v(xj.vg)={vdd - 1.1}
+ v(xv.xbgr.vref_core)=0.6 v(xi.xbgr.vref_core)=0.6 v(xw.xbgr.vref_core)=0.6
+ v(xj.xbgr.vref_core)=0.6
+ v(xv.xbgr.tm)={vdd} v(xi.xbgr.tm)={vdd} v(xw.xbgr.tm)={vdd} v(xj.xbgr.tm)={vdd}

.ac dec 20 1 1g
.control
run

* T = -(A(1+A) + BC)/((1+A)^2 + BC), with A and B the driving side's voltage
* and the series current toward the sense side under voltage injection, and C
* the driving side's voltage under current injection
let tian_a = v(dv)
let tian_b = -i(viv)
let tian_c = v(di)
let loopgain_a = -(tian_a*(1 + tian_a) + tian_b*tian_c)/((1 + tian_a)^2 + tian_b*tian_c)
let tian_a = v(dw)
let tian_b = -i(viw)
let tian_c = v(dj)
let loopgain_b = -(tian_a*(1 + tian_a) + tian_b*tian_c)/((1 + tian_a)^2 + tian_b*tian_c)
.endc
.include benches/meas/pm.ctl
.end
