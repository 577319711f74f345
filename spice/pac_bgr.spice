*------------------------------------------------------------------------------
* pac_bgr.spice   bandgap, V-to-I converters, bias and ready
*------------------------------------------------------------------------------

*==============================================================================
* core: PTAT pair, amplifier and VREF summing node
*==============================================================================
* fb_drive is node B of the core, fb_sense the amplifier input that reads it.
.subckt pac_bgr_core vin gnd enp enn vg amp vref fb_drive fb_sense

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
xr1  fb_drive  c  gnd  sky130_fd_pr__res_high_po_0p35  l=464

* VREF node: output current into R3, CTAT share through R5 from A and B
* R5 lands on both A and B so the two core branches stay loaded alike.
xr3   vref  gnd       gnd  sky130_fd_pr__res_high_po_0p35  l=1929
xr5a  vref  a         gnd  sky130_fd_pr__res_high_po_0p35  l=9206
xr5b  vref  fb_drive  gnd  sky130_fd_pr__res_high_po_0p35  l=9206

* mirror, unit w=1 l=10 (about 60 nA)
xm1a  a         vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm1b  a         vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2a  fb_drive  vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2b  fb_drive  vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3a  vref      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3b  vref      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3c  vref      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3d  vref      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3e  vref      vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmda  vg        vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmdb  vg        vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58

* amplifier: PMOS pair in own wells, because A and B sit at VBE
xmt1  tail  vg        vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmt2  tail  vg        vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmt3  tail  vg        vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmt4  tail  vg        vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpa  ld    a         tail  tail  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpb  amp   fb_sense  tail  tail  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmla  ld    ld        gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmlb  amp   ld        gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58

* gain stage into the mirror diode, sized as one load for zero systematic offset
xmn   vg    amp       gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xcc   amp   gnd  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* shutdown
xmsw  vg    enp       vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmso  amp   enn       gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends pac_bgr_core

*==============================================================================
* V-to-I: forces inp across the resistor on fb_drive, sinks from out
*==============================================================================
.subckt pac_bgr_vti vin gnd vg enn inp out fb_drive fb_sense

xmt1  tail  vg        vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1   l=10  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmt2  tail  vg        vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=1   l=10  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmpa  ld    inp       tail  tail  sky130_fd_pr__pfet_g5v0d10v5  w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xmpb  drv   fb_sense  tail  tail  sky130_fd_pr__pfet_g5v0d10v5  w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xmla  ld    ld        gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1   l=10  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmlb  drv   ld        gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1   l=10  ad=0.29  as=0.29  pd=2.58   ps=2.58
xcc   drv   gnd  sky130_fd_pr__cap_mim_m3_1  w=20  l=20

* follower, wide so its gate stays within the pair's output range
xmf   out   drv       fb_drive  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=25.8  ps=25.8

xmso  drv   enn       gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5  w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends pac_bgr_vti

*==============================================================================
* pac_bgr
*==============================================================================
.subckt pac_bgr vin gnd en vref vt iref1 ib ibh rdy

* enable buffer
xie1p  enn  en   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xie1n  enn  en   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xie2p  enp  enn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xie2n  enp  enn  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* core
xcore  vin  gnd  enp  enn  vg  amp  vref  nb  nb  pac_bgr_core

* V' leg
xmv1  vt  vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv2  vt  vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv3  vt  vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmv4  vt  vg  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xr4   vt  gnd  gnd  sky130_fd_pr__res_high_po_0p35  l=2512

* I_REF1 = V'/R_T, R_T n+ diffusion
xvt    vin  gnd  vg  enn  vt    iref1  nt  nt  pac_bgr_vti
xrt    nt   gnd  gnd  sky130_fd_pr__res_generic_nd  w=0.5  l=10343

* IBH = VREF/R_H
xvh    vin  gnd  vg  enn  vref  ibh    nh  nh  pac_bgr_vti
xrh    nh   gnd  gnd  sky130_fd_pr__res_high_po_0p35  l=602

* IB mirror
xmb1  nbd  vg   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb2  nbd  vg   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=10  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbd  nbd  nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmo1  ib   nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmo2  ib   nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmo3  ib   nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmo4  ib   nbd  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58

* start-up: kick the amplifier output until the mirror has charged sn
xmcs  sn   vg   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29   as=0.29   pd=2.58  ps=2.58
xcsn  sn   gnd  sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xmrs  sn   enn  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmg1  sx   sn   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmg2  st   enn  sx   vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmg3  st   sn   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmg4  st   enn  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmg5  stb  st   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmg6  stb  st   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmst  amp  stb  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20   ad=0.122  as=0.122  pd=1.42  ps=1.42

* ready: a slower copy of the start-up sense
xmcr  rn   vg   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29   as=0.29   pd=2.58  ps=2.58
xcrn  rn   gnd  sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xmrr  rn   enn  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmr1  rnb  rn   vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmr2  rnb  rn   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmr3  rdy  rnb  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmr4  rdy  rnb  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
.ends pac_bgr
