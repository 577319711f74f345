*------------------------------------------------------------------------------
* pac_out.spice   output switches to VGH, VADD and ground
*------------------------------------------------------------------------------
.subckt pac_out vgh vadd vghm gnd gp vghc rail hold zero

*------------------------------------------------------------------------------
* M_P and M_PC
*------------------------------------------------------------------------------
* 30 ohm for the pair at slow_hot with 4.8 V on both gates
xmp        mid        gp         vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=450   l=0.5  ad=130.5  as=130.5  pd=900.58  ps=900.58
xmpc       vghm       vghc       mid        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=450   l=0.5  ad=130.5  as=130.5  pd=900.58  ps=900.58

*------------------------------------------------------------------------------
* M_Z
*------------------------------------------------------------------------------
* 1 nF from VGH to 0.1 V in 9 us at slow_hot
xmz        vghm       zero       gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58

*------------------------------------------------------------------------------
* M_H
*------------------------------------------------------------------------------
* 1 nF from the DONE margin to within 20 mV of VADD in 300 ns, with the body
* 5 V below the source at fast_hot
xmh        vghm       hgate      vadd       gnd        sky130_fd_pr__nfet_g5v0d10v5  w=48    l=0.5  ad=13.92  as=13.92  pd=96.58   ps=96.58

*------------------------------------------------------------------------------
* hold shifter input
*------------------------------------------------------------------------------
* The inverter runs from pac_ls's divider rail, so hold_n is high whenever
* hold is low, also with VIN down.
xinp       hold_n     hold       rail       rail       sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58
xinn       hold_n     hold       gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------------------
* hold shifter
*------------------------------------------------------------------------------
* PMOS cascodes stop pull_on and pull_off near VGHC. NMOS cascodes on the
* rail keep 10 V off the input drains.
xseton     low_on     hold       gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xsetoff    low_off    hold_n     gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xproton    cas_on     rail       low_on     gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xprotoff   cas_off    rail       low_off    gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
* The nodes under the NMOS cascodes float once the input is off, and drift
* above 7 V at fast_hot. PMOS diodes to the rail stop them about a threshold
* above it. They never conduct while the node sits below the rail.
xlimon     low_on     rail       rail       rail       sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58
xlimoff    low_off    rail       rail       rail       sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58
xcason     cas_on     vghc       pull_on    vgh        sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xcasoff    cas_off    vghc       pull_off   vgh        sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xkeepon    pull_on    pull_off   vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=1     l=1    ad=0.29   as=0.29   pd=2.58    ps=2.58
xkeepoff   pull_off   pull_on    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=1     l=1    ad=0.29   as=0.29   pd=2.58    ps=2.58
xpullcap   pull_on    vgh        sky130_fd_pr__cap_mim_m3_1  w=5   l=5

*------------------------------------------------------------------------------
* M_H gate drive
*------------------------------------------------------------------------------
* switch to VGH, cascoded so that no PMOS holds 8 V gate to drain
xhs        hmid       pull_on    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xhc        htop       vghc       hmid       vgh        sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xhr        htop       hold_n     gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58

* The 6 Mohm series resistor limits the clamp current to 0.4 uA. The 1 pF
* across it charges the gate within a few ns of the switch.
xhres1     htop       hres1      gnd  sky130_fd_pr__res_high_po_0p35  l=900
xhres2     hres1      hres2      gnd  sky130_fd_pr__res_high_po_0p35  l=900
xhres3     hres2      hres3      gnd  sky130_fd_pr__res_high_po_0p35  l=900
xhres4     hres3      hres4      gnd  sky130_fd_pr__res_high_po_0p35  l=900
xhres5     hres4      hres5      gnd  sky130_fd_pr__res_high_po_0p35  l=900
xhres6     hres5      hgate      gnd  sky130_fd_pr__res_high_po_0p35  l=900
xhspeed    htop       hgate      sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xhd        hgate      hold_n     gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58

* The clamp to VGHM is four PMOS diodes, each well on its source, and a
* blocking NMOS in deep n-well with body and gate on the diode side. The
* blocking device sits at the VGHM end, so no diode node is lifted above
* VGH when VGHM rises.
xcl1       clamp1     clamp1     hgate      hgate      sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xcl2       clamp2     clamp2     clamp1     clamp1     sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xcl3       clamp3     clamp3     clamp2     clamp2     sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xcl4       clamp4     clamp4     clamp3     clamp3     sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xcb        vghm       clamp4     clamp4     clamp4     sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
* Each hold edge couples the diode nodes down with the gate. The reset
* returns them to ground while M_H is off, so the blocking device never
* sees more than VGHM.
xcr        clamp4     hold_n     gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58
.ends
