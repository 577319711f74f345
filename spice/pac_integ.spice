*------------------------------------------------------------------------------
* pac_integ.spice   delay integrator and comparator
*------------------------------------------------------------------------------
.subckt pac_integ vin gnd iref1 vref run cmp_en trip

*------------------------------------------------------------------------------
* K1 mirror
*------------------------------------------------------------------------------
* 2 diode units against 8 ramp units, so K1 = 4 and 1.0 uA charges C_E.
* L = 16 puts each unit near 0.3 V overdrive at 0.125 uA, where Vt mismatch
* costs least, and keeps the ratio within 1% as the ramp moves Vds by 0.6 V.
xmd1  iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd2  iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk1  mirror iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk2  mirror iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk3  mirror iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk4  mirror iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk5  mirror iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk6  mirror iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk7  mirror iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk8  mirror iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* steering and reset
*------------------------------------------------------------------------------
* The mirror never turns off. During reset its current is dumped to GND at
* about the ramp's own drain voltage, so the first microsecond of a ramp
* carries no settling error.
xirun   runb   run    vin  gnd  pac_integ_inv
xmrun   mirror run    ramp gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmdump  mirror runb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* reset switch empties C_E to 10 mV in well under the shortest line time
xmrst   ramp   runb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* C_E, one MIM block about 40 um a side
xce     ramp   gnd    sky130_fd_pr__cap_mim_m3_1  w=40  l=40

*------------------------------------------------------------------------------
* comparator, ramp against VREF
*------------------------------------------------------------------------------
xicmp   cmpb   cmp_en vin  gnd  pac_integ_inv

* bias, about 4 uA each for tail and second stage, only with cmp_en
* The comparator runs only during the delay, so its current is spent on speed.
xmbt    tailm  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=16   l=4    ad=4.64  as=4.64  pd=32.6  ps=32.6
xmst    tail   cmpb   tailm vin sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmb2    s2m    iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=16   l=4    ad=4.64  as=4.64  pd=32.6  ps=32.6
xms2    out2   cmpb   s2m  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* input pair, 64 um2 each for 1 mV of offset sigma
xma     loada  ramp   tail tail sky130_fd_pr__pfet_g5v0d10v5  w=16   l=4    ad=4.64  as=4.64  pd=32.6  ps=32.6
xmb     stage1 vref   tail tail sky130_fd_pr__pfet_g5v0d10v5  w=16   l=4    ad=4.64  as=4.64  pd=32.6  ps=32.6
xmla    loada  loada  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmlb    stage1 loada  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

* second stage, twice the load's W/L for twice its share of current,
* small so that stage1 carries little capacitance
xm2n    out2   stage1 gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* disabled state reads ramp below VREF, so enabling cannot glitch TRIP
xmoff1  stage1 cmpb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmoff2  out2   cmp_en vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* output buffer, odd count for TRIP high above VREF
xib1    out3   out2   vin  gnd  pac_integ_inv
xib2    out4   out3   vin  gnd  pac_integ_inv
xib3    trip   out4   vin  gnd  pac_integ_inv
.ends pac_integ

*------------------------------------------------------------------------------
* pac_integ_inv   small inverter on VIN
*------------------------------------------------------------------------------
.subckt pac_integ_inv out in vin gnd
xmp  out  in  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmn  out  in  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends pac_integ_inv
