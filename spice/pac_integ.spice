*------------------------------------------------------------------------------
* pac_integ.spice   delay integrator and comparator
*------------------------------------------------------------------------------
.subckt pac_integ vin gnd iref1 vref run cmp_en trip trip_reset

*------------------------------------------------------------------------------
* K1 mirror
*------------------------------------------------------------------------------
* 8 diode units against 8 ramp units, so K1 = 1 and I_REF1 (about 1 uA)
* charges C_E. L = 16 puts each unit near 0.3 V overdrive at 0.125 uA, where
* Vt mismatch costs least, and keeps the ratio within 1% as the ramp moves Vds
* by 0.6 V.
xmd1    iref1   iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd2    iref1   iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd3    iref1   iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd4    iref1   iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd5    iref1   iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd6    iref1   iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd7    iref1   iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd8    iref1   iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk1    mirror  iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk2    mirror  iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk3    mirror  iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk4    mirror  iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk5    mirror  iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk6    mirror  iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk7    mirror  iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk8    mirror  iref1   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* steering and reset
*------------------------------------------------------------------------------
* The mirror never turns off. During reset its current is dumped to GND at
* about the ramp's own drain voltage, so the first microsecond of a ramp
* carries no settling error.
xirun   runb    run     vin     gnd     pac_integ_inv
xmrun   mirror  run     ramp    gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmdump  mirror  runb    gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* reset switch empties C_E to 10 mV in well under the shortest line time
xmrst   ramp    runb    gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* C_E, one MIM block
* Sized on the extracted layout, whose plate overlap and wiring add about 8%
* to the ramp, so the schematic alone gives delays about 8% short.
xce     ramp    gnd     sky130_fd_pr__cap_mim_m3_1  w=37.3  l=37.3

*------------------------------------------------------------------------------
* comparator, ramp against VREF
*------------------------------------------------------------------------------
xicmp   cmpb    cmp_en  vin     gnd     pac_integ_inv

* tail, about 11 uA at tt
* It is switched at its source and kept short, so that little channel charge
* reaches IREF1 when the comparator turns on.
xmts    tailm   cmpb    vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmtail  tail    iref1   tailm   vin     sky130_fd_pr__pfet_g5v0d10v5  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58

* input pair, 200 um2 each for 1.2 mV of offset sigma
* Bodies sit on VIN, not on the tail. A body on the tail moves with it when the
* comparator turns on, and its charge kicks C_E and VREF.
xmina   pa      sense   tail    vin     sky130_fd_pr__pfet_g5v0d10v5  w=100  l=2    ad=29    as=29    pd=200.6 ps=200.6
xminb   pb      vref    tail    vin     sky130_fd_pr__pfet_g5v0d10v5  w=100  l=2    ad=29    as=29    pd=200.6 ps=200.6

* cascodes with gates on GND, each in its own well on its source
* They keep the pair's drain capacitance off the output node.
xmca    na      gnd     pa      pa      sky130_fd_pr__pfet_g5v0d10v5  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmcb    out1    gnd     pb      pb      sky130_fd_pr__pfet_g5v0d10v5  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* load mirror
* Wide enough that NA sits near 1.1 V. A long narrow mirror lifts NA, and with
* it the pair's drains, until the ramp-side device runs in triode. Its gate
* charge then changes along the ramp and bends the ramp's first half. Longer
* units would add to OUT1 and slow the comparator.
xmla    na      na      gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmlb    out1    na      gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ramp input switch
* The pair's channel forms when the tail turns on and draws about 0.14 pC
* through the ramp-side gate. SENSE is held on GND until the tail and cascodes
* have settled, so that charge never reaches C_E, and is then joined to the
* ramp, which costs only SENSE's share of the first 20 mV to 30 mV.
xmcs    connd   cmpb    vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xmcr    connd   cmpb    gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xccon   connd   gnd     sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xicon1  connb   connd   vin     gnd     pac_integ_inv
xicon2  connect connb   vin     gnd     pac_integ_inv
* the pull-down lets go before the pass switch closes, and closes after it opens
xmgp1   gm      connd   vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmgp2   sgnd    connect gm      vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmgn1   sgnd    connd   gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmgn2   sgnd    connect gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpass  ramp    connect sense   gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmsg    sense   sgnd    gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* second stage
xm2s    out2m   cmpb    vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2p    out2    iref1   out2m   vin     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2n    out2    out1    gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* start-up hold
* OUT1 stays on GND for about 300 ns after CMP_EN. Until the load mirror's
* gate has charged, the pair's first current reaches OUT1 unopposed and
* can pulse TRIP. The hold is timed by a long switch into a MIM, not by a
* current source on IREF1, because every gate on IREF1 that turns on kicks
* the K1 mirror.
xmhs    hold    cmpb    vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xmhr    hold    cmpb    gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xchold  hold    gnd     sky130_fd_pr__cap_mim_m3_1  w=12  l=12
xihold  holdb   hold    vin     gnd     pac_integ_inv

* disabled state reads ramp below VREF
xmoffa  na      cmpb    gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmoff1  out1    holdb   gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmoff2  out2    release vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* TRIP_L's reset clears TRIP at once, so that a new delay never starts on it
xirst   resetb  trip_reset  vin  gnd  pac_integ_inv
xmclr   out2    resetb  vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* TRIP release
* TRIP itself ends CMP_EN through TRIP_L in pac_logic. Cleared with CMP_EN,
* TRIP would last only a few ns. A keeper holds OUT2 low once TRIP is high,
* and OUT2 is released about 100 ns after CMP_EN falls, so TRIP keeps TRIP_L
* set until the logic has settled.
xmrlp   relay   cmpb    vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmrln   relay   cmpb    gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xcrel   relay   gnd     sky130_fd_pr__cap_mim_m3_1  w=12  l=12
xirel1  relayb  relay   vin     gnd     pac_integ_inv
xirel2  release relayb  vin     gnd     pac_integ_inv

* output and keeper
* The keeper gives the output stage some hysteresis. The 0.1 pF load stretches
* TRIP's edge to a few ns. Without it ngspice crosses the whole path from TRIP
* to CMP_EN in one 5 ns step, and the trapezoidal rule then rings TRIP_L back
* to reset (fast_hot, delay testbench).
xiout   trip    out2    vin     gnd     pac_integ_inv
xmkeep  out2    trip    gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42
xctrip  trip    gnd     sky130_fd_pr__cap_mim_m3_1  w=7  l=7
.ends pac_integ

*------------------------------------------------------------------------------
* pac_integ_inv   small inverter on VIN
*------------------------------------------------------------------------------
.subckt pac_integ_inv out in vin gnd
xmp     out     in      vin     vin     sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmn     out     in      gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends pac_integ_inv
