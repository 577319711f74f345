*------------------------------------------------------------------------------
* pac_logic.spice   sequencing gates, latches and non-overlap
*------------------------------------------------------------------------------
.subckt pac_logic vin gnd en vflk trip done rdy run cmp_en amp_en sink hold psw zero trip_reset

*------------------------------------------------------------------------------
* inputs
*------------------------------------------------------------------------------
xsen    enb     en      vin gnd  pac_logic_schmitt
xsvf    vfb     vflk    vin gnd  pac_logic_schmitt
xien    enok    enb     vin gnd  pac_logic_inv
xivf    vf      vfb     vin gnd  pac_logic_inv
xitr    tripb   trip    vin gnd  pac_logic_inv
xidn    doneb   done    vin gnd  pac_logic_inv

* ACT is Enable and RDY together
xnact   actb    enok    rdy     vin gnd  pac_logic_nand2
xiact   act     actb    vin gnd  pac_logic_inv

*------------------------------------------------------------------------------
* TRIP_L
*------------------------------------------------------------------------------
* Reset (VFLK high or ACT low) dominates, because set is gated by it.
xnrst   rst     act     vfb     vin gnd  pac_logic_nand2
* rst takes the VIN side of the stack, so the middle node is never left
* floating while rst toggles and pushed below ground by its edges
xnset   tset    rst     tripb   vin gnd  pac_logic_nor2
xltq    tl      rst     tln     vin gnd  pac_logic_nor2
xltn    tln     tset    tl      vin gnd  pac_logic_nor2
* same margin as DONE_L, which the hold edge's kick also reset at fast_hot
xctl    tl      gnd     sky130_fd_pr__cap_mim_m3_1  w=5  l=5
xctln   tln     gnd     sky130_fd_pr__cap_mim_m3_1  w=5  l=5

*------------------------------------------------------------------------------
* DONE_L
*------------------------------------------------------------------------------
* DONE is taken only while the sink really runs. Outside the fall state it
* is held reset, so a low VGHM at the start of a delay (Enable rising with
* VFLK low, or a short VFLK pulse during hold) cannot set it.
* The reset is released one delay after TRIP_L sets, so the two latches
* never switch together. SINK comes later anyway.
* DONE is gated by the delayed SINK, which blanks it while the sink turns on
* and lets its set pulse outlast SINK's fall by one delay. Gated by SINK
* itself, the set pulse lasted 1.4 ns at fast_hot.
xdtl    tlnd    tln     vin gnd  pac_logic_delay
xisd    sinkdb  sinkd   vin gnd  pac_logic_inv
xndset  dset    doneb   sinkdb  tln     vin gnd  pac_logic_nor3
xldq    dl      tln     tlnd    dln     vin gnd  pac_logic_nor3
xldn    dln     dset    dl      vin gnd  pac_logic_nor2
* 55 fF on each side lets the latch ride out the kicks of the hold edge,
* which flipped it back within 1.3 ns at fast_hot. It still sets within a
* few ns, inside the set pulse.
xcdl    dl      gnd     sky130_fd_pr__cap_mim_m3_1  w=5  l=5
xcdln   dln     gnd     sky130_fd_pr__cap_mim_m3_1  w=5  l=5

*------------------------------------------------------------------------------
* state requests
*------------------------------------------------------------------------------
xrqp    reqp    actb    tl      vin gnd  pac_logic_nor2
* DONE_L falls as TRIP_L rises on a reset, so its input takes the VIN side
* of the stack and ties the middle node to VIN while the two switch.
xrqs    reqs    dl      tln     vin gnd  pac_logic_nor2
xrqh    reqh    dln     tln     vin gnd  pac_logic_nor2

xnrun   runi    actb    vf      tl      vin gnd  pac_logic_nor3
* AMP_EN falls one delay after DONE_L sets. DONE falls with AMP_EN, and
* without the delay it lasted 2 ns at fast_hot, barely longer than the
* latch takes to set.
xddl    dld     dl      vin gnd  pac_logic_delay
xnamp   ampi    actb    vf      dld     vin gnd  pac_logic_nor3

*------------------------------------------------------------------------------
* non-overlap
*------------------------------------------------------------------------------
* Each output waits until the delayed copies of the others have fallen.
xdp     pswd    psw     vin gnd  pac_logic_delay
xds     sinkd   sink    vin gnd  pac_logic_delay
xdh     holdd   hold    vin gnd  pac_logic_delay
xdz     zerod   zero    vin gnd  pac_logic_delay

xgp     freep   sinkd   holdd   zerod   vin gnd  pac_logic_nor3
xgs     frees   pswd    holdd   vin gnd  pac_logic_nor2
xgh     freeh   pswd    sinkd   vin gnd  pac_logic_nor2
xgz     freez   pswd    sinkd   holdd   vin gnd  pac_logic_nor3

xap     pswb    reqp    freep   vin gnd  pac_logic_nand2
xas     sinkn   reqs    frees   vin gnd  pac_logic_nand2
xah     holdb   reqh    freeh   vin gnd  pac_logic_nand2
xaz     zerob   actb    freez   vin gnd  pac_logic_nand2

*------------------------------------------------------------------------------
* output drivers
*------------------------------------------------------------------------------
xop     psw     pswb    vin gnd  pac_logic_buf
xos     sink    sinkn   vin gnd  pac_logic_buf
xoh     hold    holdb   vin gnd  pac_logic_buf
xoz     zero    zerob   vin gnd  pac_logic_buf
xirn    runn    runi    vin gnd  pac_logic_inv
xor     run     runn    vin gnd  pac_logic_buf
xoc     cmp_en  runn    vin gnd  pac_logic_buf
xian    ampn    ampi    vin gnd  pac_logic_inv
xoa     amp_en  ampn    vin gnd  pac_logic_buf

* TRIP_L's reset, which clears TRIP in pac_integ
xirs    rstn    rst     vin gnd  pac_logic_inv
xors    trip_reset rstn vin gnd  pac_logic_inv
.ends pac_logic

*------------------------------------------------------------------------------
* gates
*------------------------------------------------------------------------------
* PMOS twice the NMOS width for roughly equal edges at 3.3 V
.subckt pac_logic_inv out in vin gnd
xmp  out  in  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmn  out  in  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends pac_logic_inv

* inverting driver, four times the gate's width
.subckt pac_logic_buf out in vin gnd
xmp  out  in  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=8  l=0.5  ad=2.32  as=2.32  pd=16.6  ps=16.6
xmn  out  in  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
.ends pac_logic_buf

.subckt pac_logic_nand2 out a b vin gnd
xmpa out  a   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmpb out  b   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmna out  a   mid  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmnb mid  b   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
* drain junction stops the series node a diode drop above VIN
xmd  mid  vin vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=4  ad=0.12  as=0.12  pd=1.42  ps=1.42
.ends pac_logic_nand2

* The series PMOS nodes float while the upper device is off, and the lower
* gate's edges push them below ground. The drain junction of an off NMOS
* stops them at a diode drop, inside the model's 5.5 V body range.
.subckt pac_logic_nor2 out a b vin gnd
xmpa mid  a   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpb out  b   mid  vin  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmna out  a   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnb out  b   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd  mid  gnd gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4  ad=0.12  as=0.12  pd=1.42  ps=1.42
.ends pac_logic_nor2

.subckt pac_logic_nor3 out a b c vin gnd
xmpa m1   a   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
xmpb m2   b   m1   vin  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
xmpc out  c   m2   vin  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
xmna out  a   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnb out  b   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnc out  c   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd1 m1   gnd gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmd2 m2   gnd gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4  ad=0.12  as=0.12  pd=1.42  ps=1.42
.ends pac_logic_nor3

* inverting Schmitt input, feedback devices set about 0.5 V of hysteresis
.subckt pac_logic_schmitt out in vin gnd
xmp1 pm   in  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmp2 out  in  pm   vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmp3 pm   out gnd  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn1 nm   in  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn2 out  in  nm   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn3 nm   out vin  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5 l=0.5 ad=0.15  as=0.15  pd=2.0   ps=2.0
.ends pac_logic_schmitt

* non-overlap delay, about 18 ns at tt
* 100 kohm of high-resistance poly into 0.2 pF of MIM; both move under 15%
* over the corners, so the delay stays inside 10 ns to 30 ns.
.subckt pac_logic_delay out in vin gnd
xi1  drive  in     vin gnd  pac_logic_inv
xr1  drive  slow   gnd  sky130_fd_pr__res_high_po  w=0.35  l=108
xc1  slow   gnd    sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xs1  out    slow   vin gnd  pac_logic_schmitt
.ends pac_logic_delay
