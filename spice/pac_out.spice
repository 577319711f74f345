*------------------------------------------------------------------------------
* pac_out.spice   output switches to VGH, VADD and ground
*------------------------------------------------------------------------------
.subckt pac_out vgh vadd vghm gnd gp vghc hold zero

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
* about 125 ohm at slow_hot and fast_hot (out bench), inside the 200 ohm budget
xmh        vghm       hgate      vadd       gnd        sky130_fd_pr__nfet_g5v0d10v5  w=28    l=0.5  ad=8.12   as=8.12   pd=56.58   ps=56.58

*------------------------------------------------------------------------------
* hold logic rail
*------------------------------------------------------------------------------
* Six equal diodes of eight long devices put the rail at VGH/3, below VIN, so
* hold_n is high whenever hold is low, also with VIN down.
xdiv1a     div1a      upper1     vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv1b     div1b      upper1     div1a      vgh        sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv1c     div1c      upper1     div1b      vgh        sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv1d     div1d      upper1     div1c      vgh        sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv1e     div1e      upper1     div1d      vgh        sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv1f     div1f      upper1     div1e      vgh        sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv1g     div1g      upper1     div1f      vgh        sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv1h     upper1     upper1     div1g      vgh        sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv2a     div2a      upper2     upper1     upper1     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv2b     div2b      upper2     div2a      upper1     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv2c     div2c      upper2     div2b      upper1     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv2d     div2d      upper2     div2c      upper1     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv2e     div2e      upper2     div2d      upper1     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv2f     div2f      upper2     div2e      upper1     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv2g     div2g      upper2     div2f      upper1     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv2h     upper2     upper2     div2g      upper1     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3a     div3a      upper3     upper2     upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3b     div3b      upper3     div3a      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3c     div3c      upper3     div3b      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3d     div3d      upper3     div3c      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3e     div3e      upper3     div3d      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3f     div3f      upper3     div3e      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3g     div3g      upper3     div3f      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3h     upper3     upper3     div3g      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4a     div4a      upper4     upper3     upper3     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4b     div4b      upper4     div4a      upper3     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4c     div4c      upper4     div4b      upper3     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4d     div4d      upper4     div4c      upper3     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4e     div4e      upper4     div4d      upper3     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4f     div4f      upper4     div4e      upper3     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4g     div4g      upper4     div4f      upper3     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4h     upper4     upper4     div4g      upper3     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5a     div5a      rail       upper4     upper4     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5b     div5b      rail       div5a      upper4     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5c     div5c      rail       div5b      upper4     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5d     div5d      rail       div5c      upper4     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5e     div5e      rail       div5d      upper4     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5f     div5f      rail       div5e      upper4     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5g     div5g      rail       div5f      upper4     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5h     rail       rail       div5g      upper4     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6a     div6a      gnd        rail       rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6b     div6b      gnd        div6a      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6c     div6c      gnd        div6b      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6d     div6d      gnd        div6c      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6e     div6e      gnd        div6d      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6f     div6f      gnd        div6e      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6g     div6g      gnd        div6f      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6h     gnd        gnd        div6g      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xrailcap   rail       gnd        sky130_fd_pr__cap_mim_m3_1  w=22  l=22

xinp       hold_n     hold       rail       rail       sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58
xinn       hold_n     hold       gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------------------
* hold shifter
*------------------------------------------------------------------------------
* PMOS cascodes stop pull_on and pull_off near VGHC, NMOS cascodes on the
* rail keep 10 V off the input drains
xseton     low_on     hold       gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xsetoff    low_off    hold_n     gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xproton    cas_on     rail       low_on     gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xprotoff   cas_off    rail       low_off    gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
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
