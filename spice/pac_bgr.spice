*------------------------------------------------------------------------------
* pac_bgr.spice   bandgap, V-to-I converters, bias and ready
*------------------------------------------------------------------------------

*==============================================================================
* inverter
*==============================================================================
.subckt pac_bgr_inv out in vin gnd
xmp  out  in  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmn  out  in  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
.ends pac_bgr_inv

*==============================================================================
* Schmitt inverter
*==============================================================================
.subckt pac_bgr_schmitt out in vin gnd
xmp1  p1   in   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmp2  out  in   p1   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmp3  gnd  out  p1   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmn1  n1   in   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmn2  out  in   n1   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmn3  vin  out  n1   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
.ends pac_bgr_schmitt

*==============================================================================
* core: PTAT pair, amplifier and VREF summing node
*==============================================================================
* A, B and the amplifier output each have a drive and a sense port (a and
* a_in, b and b_in, amp and amp_in) so that the loop bench can break them.
* cz is the compensation capacitor, which the start-up kick charges, and vgt
* the tail bias, which the loop bench can hold at AC ground.
.subckt pac_bgr_core vin gnd enp enn vg vgt vref a a_in b b_in amp amp_in cz

* PNP array, one unit against eight
xq1  gnd  gnd  a    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2  gnd  gnd  c    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3  gnd  gnd  c    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4  gnd  gnd  c    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5  gnd  gnd  c    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6  gnd  gnd  c    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7  gnd  gnd  c    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8  gnd  gnd  c    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9  gnd  gnd  c    sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT resistor
xr1  b  c  gnd  sky130_fd_pr__res_high_po_0p35  l=464

* VREF node: mirror output into R3, CTAT share through R5 from A and B
* R5 lands on both A and B so the two core branches stay loaded alike. R5a is
* 10% longer: with the PNPs still off, A then sits above B and the amplifier
* drives the core up instead of resting. At the operating point A and B are
* within 0.2 V of VREF, so the error stays under 2 nA against 127 nA.
xr3   vref  gnd  gnd  sky130_fd_pr__res_high_po_0p35  l=1929
xr5a  vref  a    gnd  sky130_fd_pr__res_high_po_0p35  l=10127
xr5b  vref  b    gnd  sky130_fd_pr__res_high_po_0p35  l=9206

* mirror, unit w=1 l=10 (about 60 nA)
* Each unit of the core legs and of the V' leg is four such devices, two in
* series, for a quarter of the mismatch, because the legs' mismatch sets
* VREF/V' and so the delay. A single w=2 l=20 device fell in another model
* bin and carried 27% less. The plain units elsewhere on vg carry about 5%
* more than these.
xma1  am    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xma2  am    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xma3  am    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xma4  am    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xma5  a     vg  am   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xma6  a     vg  am   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xma7  a     vg  am   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xma8  a     vg  am   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb1  bm    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb2  bm    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb3  bm    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb4  bm    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb5  b     vg  bm   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb6  b     vg  bm   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb7  b     vg  bm   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb8  b     vg  bm   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr1  vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr2  vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr3  vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr4  vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr5  vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr6  vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr7  vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr8  vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr9  vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr10 vrm   vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr11 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr12 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr13 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr14 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr15 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr16 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr17 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr18 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr19 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr20 vref  vg  vrm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd1  dm    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd2  dm    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd3  dm    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd4  dm    vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd5  vg    vg  dm   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd6  vg    vg  dm   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd7  vg    vg  dm   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd8  vg    vg  dm   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58

* amplifier: PMOS pair in own wells, because A and B sit at VBE
xmt1  tail  vgt   vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmt2  tail  vgt   vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmt3  tail  vgt   vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmt4  tail  vgt   vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
* 72 um2 each, because the pair's offset moves the PTAT current, which V'
* follows fully and VREF only in part
xmpa  ld    a_in  tail  tail  sky130_fd_pr__pfet_g5v0d10v5  w=12  l=6   ad=3.48  as=3.48  pd=24.58  ps=24.58
xmpb  amp   b_in  tail  tail  sky130_fd_pr__pfet_g5v0d10v5  w=12  l=6   ad=3.48  as=3.48  pd=24.58  ps=24.58
xmla  ld    ld    gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmlb  amp   ld    gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58

* gain stage into the mirror diode, sized as one load for zero systematic offset
xmn   vg    amp_in  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xcc   cz    gnd  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
* zero near the mirror gate pole, two units of 330 um since the mirror units
* grew fourfold
xrza  amp   rzm   gnd  sky130_fd_pr__res_high_po_0p35  l=330
xrzb  rzm   cz    gnd  sky130_fd_pr__res_high_po_0p35  l=330

* shutdown
xmsw  vg    enp  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmso  amp   enn  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends pac_bgr_core

*==============================================================================
* V-to-I: forces inp across the resistor on fb, sinks from out
*==============================================================================
.subckt pac_bgr_vti vin gnd vg enn inp out fb fb_in

xmt1  tail  vg     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1   l=10  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmt2  tail  vg     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1   l=10  ad=0.29  as=0.29  pd=2.58   ps=2.58
* The pair wells sit on VIN. The body effect lifts the tail, so drv can reach
* the follower gate at 1 uA.
xmpa  ld    inp    tail  vin   sky130_fd_pr__pfet_g5v0d10v5  w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xmpb  drv   fb_in  tail  vin   sky130_fd_pr__pfet_g5v0d10v5  w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xmla  ld    ld     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1   l=10  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmlb  drv   ld     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1   l=10  ad=0.29  as=0.29  pd=2.58   ps=2.58
xcc   drv   gnd  sky130_fd_pr__cap_mim_m3_1  w=20  l=20

* follower, wide so its gate stays within the pair's output range
xmf   out   drv    fb    gnd   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58

xmso  drv   enn    gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends pac_bgr_vti

*==============================================================================
* unity-gain buffer with a common-source NMOS output
*==============================================================================
* The comparator pushes VREF up when it turns on and while its tail follows
* the ramp, so the output stage is an NMOS that sinks on demand, with only its
* mirror units sourcing. The Miller capacitor carries a fast kick straight to
* the NMOS gate.
.subckt pac_bgr_buf vin gnd vb enn inp out fb_in

xmt1  tail  vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmt2  tail  vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58

* pair wells on VIN, so a moving tail couples nothing into inp
xmpa  ld    fb_in  tail  vin   sky130_fd_pr__pfet_g5v0d10v5  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58
xmpb  n2    inp    tail  vin   sky130_fd_pr__pfet_g5v0d10v5  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58
xmla  ld    ld     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=4  l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58
xmlb  n2    ld     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=4  l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58

* output, at the load's current density for no systematic offset
xmo1  out   vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmo2  out   vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmo3  out   vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmo4  out   vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn   out   n2     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=4  l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58

* Miller capacitor, zero resistor above 1/gm of the output at 105 C
xrz   out   oz     gnd   sky130_fd_pr__res_high_po_0p35  l=275
xcc   oz    n2     sky130_fd_pr__cap_mim_m3_1  w=16  l=16

* off: port and output gate held at GND
* Lifting the output gate to VIN instead fed the pair backwards from n2 and
* drew 66 uA in shutdown at fast_hot.
xmsh  n2    enn    gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmsp  out   enn    gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends pac_bgr_buf

*==============================================================================
* unity-gain buffer with a source-follower output
*==============================================================================
* SINK switching on pulls the sink amplifier's input down, and the follower
* returns that charge at once. It sinks only 0.5 uA, so pac_sink keeps the
* charge of its amplifier's turn-on behind a filter of its own.
.subckt pac_bgr_follower vin gnd vb enn inp out fb_in

xmt1  tail  vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1   l=10   ad=0.29  as=0.29  pd=2.58   ps=2.58
xmt2  tail  vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1   l=10   ad=0.29  as=0.29  pd=2.58   ps=2.58
xmpa  ld    inp    tail  vin   sky130_fd_pr__pfet_g5v0d10v5  w=8   l=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
xmpb  drv   fb_in  tail  vin   sky130_fd_pr__pfet_g5v0d10v5  w=8   l=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
xmla  ld    ld     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=8    ad=1.16  as=1.16  pd=8.58   ps=8.58
xmlb  drv   ld     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=8    ad=1.16  as=1.16  pd=8.58   ps=8.58
* kept small, since the tail slews it up to the follower gate at start-up
xcc   drv   gnd    sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* follower and sink, four units of an IB copy
* The sink has a diode of its own rather than the IB mirror's gate. The ib pin
* steps by about 2.7 V when pac_sink enables, which lifted that gate by 80 mV
* through the IB outputs, doubled the sink and moved VT by 4%.
xmf   vin   drv    out   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
xmb1  nb    vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1   l=10   ad=0.29  as=0.29  pd=2.58   ps=2.58  $ core mirror units
xmb2  nb    vb     vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1   l=10   ad=0.29  as=0.29  pd=2.58   ps=2.58
xmbd  nb    nb     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2   l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58  $ as the IB diode, 0.12 uA
xms1  out   nb     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2   l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58
xms2  out   nb     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2   l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58
xms3  out   nb     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2   l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58
xms4  out   nb     gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2   l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58

xmso  drv   enn    gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
.ends pac_bgr_follower

*==============================================================================
* pac_bgr with its loops brought out
*==============================================================================
.subckt pac_bgr_main vin gnd en vref vt iref1 ib ibh rdy a a_in b b_in amp amp_in nt nt_in nh nh_in vg vgt vref_in vt_in

* enable buffer
xien   enn  en   vin  gnd  pac_bgr_inv
xiep   enp  enn  vin  gnd  pac_bgr_inv

* core
xcore  vin  gnd  enp  enn  vg  vgt  vref_core  a  a_in  b  b_in  amp  amp_in  cz  pac_bgr_core

*------------------------------------------------------------------------------
* V', I_REF1, IBH and IB
*------------------------------------------------------------------------------
* V' leg, four units built as the VREF leg
xmv1   vtm      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv2   vtm      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv3   vtm      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv4   vtm      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv5   vtm      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv6   vtm      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv7   vtm      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv8   vtm      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv9   vt_core  vg  vtm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv10  vt_core  vg  vtm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv11  vt_core  vg  vtm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv12  vt_core  vg  vtm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv13  vt_core  vg  vtm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv14  vt_core  vg  vtm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv15  vt_core  vg  vtm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv16  vt_core  vg  vtm  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xr4   vt_core  gnd  gnd  sky130_fd_pr__res_high_po_0p35  l=2512

* I_REF1 = V'/R_T, R_T n+ diffusion
* R_T's junction to the substrate leaks about 3 nA per mm of length at 105 C.
* At 1 uA R_T is short enough to keep that near 1% of I_REF1.
xvt    vin  gnd  vg  enn  vt_core  iref1  nt  nt_in  pac_bgr_vti
xrt    nt   gnd  gnd  sky130_fd_pr__res_generic_nd  w=0.5  l=2701

* IBH = VREF/R_H
xvh    vin  gnd  vg  enn  vref_core  ibh    nh  nh_in  pac_bgr_vti
* two units of the shifter's 301 um segment, so its level is a count ratio
xrh1   nh   nh1  gnd  sky130_fd_pr__res_high_po_0p35  l=301
xrh2   nh1  gnd  gnd  sky130_fd_pr__res_high_po_0p35  l=301

* IB mirror, 4 units out
xmb1  nbd  vg   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb2  nbd  vg   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbd  nbd  nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmo1  ib   nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmo2  ib   nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmo3  ib   nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmo4  ib   nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* VREF and VT buffers
*------------------------------------------------------------------------------
* The comparator and the sink amplifier take VREF and VT from buffers, so the
* charge that their input pairs move when they switch never reaches the core
* nodes. V' itself feeds the I_REF1 converter directly. The buffers hang on
* the core mirror gate, because a separate rail fed from IB comes up too late
* at slow_cold for VREF to settle by 20 us.
xbr   vin  gnd  vg  enn  vref_core  vref  vref_in  pac_bgr_buf
xbt   vin  gnd  vg  enn  vt_core  vt  vt_in  pac_bgr_follower

*------------------------------------------------------------------------------
* start-up
*------------------------------------------------------------------------------
* The reference, kicks and detectors run only between enable and ready, so
* nothing of the start-up draws current once RDY is high. One kick pulls the
* mirror gate down until the mirror carries about half its current, the other
* lifts the amplifier output until the gain stage does.

* reference, about 0.63 uA
xrk   vin  rk    gnd  sky130_fd_pr__res_high_po_0p35  l=4300
xmra  rk   enp   rs   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmrb  rs   rdyb  rn   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr1  rn   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr2  rn   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr3  rn   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr4  rn   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr5  rn   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr6  rn   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* mirror gates clamped off with the reference, else they decay slowly
xmrz  rn   rdy   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmre  rn   enn   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpe  kp   enp   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58

* PMOS side of the reference, three NMOS units into five PMOS units
xmp1  kp   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp2  kp   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp3  kp   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpd1 kp   kp    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpd2 kp   kp    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpd3 kp   kp    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpd4 kp   kp    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpd5 kp   kp    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* mirror gate kick, eight units, until ok
xmg1  kg   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmg2  kg   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmg3  kg   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmg4  kg   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmg5  kg   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmg6  kg   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmg7  kg   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmg8  kg   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
* The ready switch sits on vg, so it opens before ok falls and the kick node
* never shares its charge with the mirror gate.
xmgr  vg   rdyb  kgs  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmgs  kgs  okb   kg   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* Once ready, both nodes of the switch pair are held at GND. Left floating
* between off devices, they drifted 6 V from GND at fast_hot.
xmgk  kg   rdy   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmgq  kgs  rdy   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42

* amplifier output kick, roughly 1 uA into the compensation capacitor, until
* aok. Charging cz rather than amp keeps the drop across the zero resistor out
* of what aok sees. The switches sit in the source, and ks2 is held at GND
* once the kick ends, so nothing couples through the kick device afterwards.
xmks  ks1  aok   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmkr  ks2  rdy   ks1  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmkz  ks2  aok   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmko  cz   kp    ks2  vin  sky130_fd_pr__pfet_g5v0d10v5  w=6    l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58

* ok: three mirror units against one reference unit, above about 55%
xmc1  dc   vg    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmc2  dc   vg    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmc3  dc   vg    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmcs  det  rdy   dc   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmct  det  rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
* Once ready, det is held high, the state ok already reads, so no detector
* turns over at RDY's edge to empty the ready capacitor before rdyb has cut
* its path.
xmcr  det  rdyb  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmce  det  enn   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xiok  okb  det   vin  gnd  pac_bgr_inv
xiob  ok   okb   vin  gnd  pac_bgr_inv

* aok: a copy of the gain stage against one PMOS unit, above about 50%
xmac  ga   amp   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=10   ad=0.58   as=0.58   pd=4.58  ps=4.58
xmat  ga   kp    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xmae  ga   enp   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xiak  aok  ga    vin  gnd  pac_bgr_inv
xiab  aokb aok   vin  gnd  pac_bgr_inv

* vok: a PMOS diode, R_u and a PNP against three reference units. The branch
* needs VBE plus a PMOS gate drop before it conducts, as the core amplifier
* does, so vok holds RDY low until VIN has some margin over what the core
* needs. The PMOS pair is 16 um2 each, because at 4 um2 its mismatch alone
* kept vok low at VIN = 3.0 V in 4 of 30 samples at slow_cold.
xmu1  pu   pu    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58
xru   pu   ru    gnd  sky130_fd_pr__res_high_po_0p35  l=2580
xmu2  ru   enp   ru2  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmu3  ru2  rdyb  qu   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqu   gnd  gnd   qu   sky130_fd_pr__pnp_05v5_W3p40L3p40
xmu4  ud   pu    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58
xmu5  ud   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xmu6  ud   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xmu7  ud   rn    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
* held high once ready, the state vok already reads, as det above
xmu8  ud   rdyb  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmu9  ud   enn   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xivk  vokb ud    vin  gnd  pac_bgr_inv

*------------------------------------------------------------------------------
* ready
*------------------------------------------------------------------------------
* One core unit charges ct while ok, aok and vok are all high, and any of
* them low empties it. Once ready, the detectors are held in the states they
* read (ok and vok high), so none of them can empty ct at RDY's edge, and RDY
* holds ct charged through the same unit until enable low.
xmtc  tc   vg    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmto  to   okb   tc   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmta  tv   aokb  to   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmtv  tm   vokb  tv   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmtr  tm   rdyb  tc   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmte  tm   enn   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmt1  tm   okb   td   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmt2  tm   aokb  td   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmt4  tm   vokb  td   gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmt3  td   rdyb  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xct   tm   gnd  sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xirb  rdyb tm    vin  gnd  pac_bgr_schmitt
xird  rdy  rdyb  vin  gnd  pac_bgr_inv
.ends pac_bgr_main

*==============================================================================
* pac_bgr
*==============================================================================
.subckt pac_bgr vin gnd en vref vt iref1 ib ibh rdy
xmain  vin gnd en vref vt iref1 ib ibh rdy a a b b amp amp nt nt nh nh vg vg vref vt  pac_bgr_main
.ends pac_bgr
