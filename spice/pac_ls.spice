*------------------------------------------------------------------------------
* pac_ls.spice   gate shifter for M_P and the VGHC rail
*------------------------------------------------------------------------------
.subckt pac_ls vin gnd vgh ibh psw gp vghc rail

*------------------------------------------------------------------------------
* on-level reference
*------------------------------------------------------------------------------
* IBH = VREF/R_H flows through the replica and sixteen 301 um segments. R_H
* is two of the same segments, so VGH - VGHC = 8*VREF (4.8 V).
xrep1      replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xrep2      replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xrep3      replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xrep4      replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xrep5      replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xrep6      replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xrep7      replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xrep8      replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xrep9      replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xrep10     replica    replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xref1      replica    ref1       gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref2      ref1       ref2       gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref3      ref2       ref3       gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref4      ref3       ref4       gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref5      ref4       ref5       gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref6      ref5       ref6       gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref7      ref6       ref7       gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref8      ref7       ref8       gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref9      ref8       ref9       gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref10     ref9       ref10      gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref11     ref10      ref11      gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref12     ref11      ref12      gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref13     ref12      ref13      gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref14     ref13      ref14      gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref15     ref14      ref15      gnd  sky130_fd_pr__res_high_po_0p35  l=301
xref16     ref15      ibh        gnd  sky130_fd_pr__res_high_po_0p35  l=301
* The capacitor to VGH carries this node along a VGH ramp. A 4 um square let
* VGHC settle sooner after Enable, but lagged the ramp and put 5.7 V on a
* latch gate at fast_hot.
xrefcap    ibh        vgh        sky130_fd_pr__cap_mim_m3_1  w=16  l=16

*------------------------------------------------------------------------------
* VGHC rail
*------------------------------------------------------------------------------
* Source and follower are one replica unit each, so the follower runs at the
* replica's current density and its Vsg cancels the replica's.
xsource    vghc       replica    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
xfollow    sink       ibh        vghc       vghc       sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58
* cascode keeps the follower under 8 V gate to drain in shutdown, when its
* gate rises to VGH
xguard     gnd        third      sink       sink       sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58

* split decoupling, so a VGH ramp moves the rail by half its step
xupper     vghc       vgh        sky130_fd_pr__cap_mim_m3_1  w=86  l=86
xlower     vghc       gnd        sky130_fd_pr__cap_mim_m3_1  w=86  l=86

* Six equal diodes of eight long devices hold VGHC at VGH/2 without IBH and
* give the logic rail at VGHC*2/3 and the guard bias at VGHC/3. The rail also
* feeds pac_out's hold shifter, its inverter and its NMOS cascodes.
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
xdiv3a     div3a      vghc       upper2     upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3b     div3b      vghc       div3a      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3c     div3c      vghc       div3b      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3d     div3d      vghc       div3c      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3e     div3e      vghc       div3d      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3f     div3f      vghc       div3e      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3g     div3g      vghc       div3f      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv3h     vghc       vghc       div3g      upper2     sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4a     div4a      rail       vghc       vghc       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4b     div4b      rail       div4a      vghc       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4c     div4c      rail       div4b      vghc       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4d     div4d      rail       div4c      vghc       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4e     div4e      rail       div4d      vghc       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4f     div4f      rail       div4e      vghc       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4g     div4g      rail       div4f      vghc       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv4h     rail       rail       div4g      vghc       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5a     div5a      third      rail       rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5b     div5b      third      div5a      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5c     div5c      third      div5b      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5d     div5d      third      div5c      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5e     div5e      third      div5d      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5f     div5f      third      div5e      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5g     div5g      third      div5f      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv5h     third      third      div5g      rail       sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6a     div6a      gnd        third      third      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6b     div6b      gnd        div6a      third      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6c     div6c      gnd        div6b      third      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6d     div6d      gnd        div6c      third      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6e     div6e      gnd        div6d      third      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6f     div6f      gnd        div6e      third      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6g     div6g      gnd        div6f      third      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xdiv6h     gnd        gnd        div6g      third      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xrailcap   rail       gnd        sky130_fd_pr__cap_mim_m3_1  w=22  l=22

*------------------------------------------------------------------------------
* input
*------------------------------------------------------------------------------
* The inverter runs from the divider rail, so psw_n is high whenever psw is
* low, also with VIN down, and the shifter then holds GP high.
xinp       psw_n      psw        rail       rail       sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58
xinn       psw_n      psw        gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------------------
* level shifter
*------------------------------------------------------------------------------
* PMOS cascodes stop pull_on and pull_off near VGHC. NMOS cascodes on the
* rail keep 10 V off the input drains, whose GIDL would exceed the shutdown
* budget.
xseton     low_on     psw        gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xsetoff    low_off    psw_n      gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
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
* power-up bias toward GP high
xpullcap   pull_on    vgh        sky130_fd_pr__cap_mim_m3_1  w=5   l=5
* The cascodes stop conducting one threshold above VGHC, after which the low
* side has no driver and leaks down over microseconds. Diodes to VGHC stop it
* before the latch gates exceed 5.5 V. Deep n-well, p-well on VGHC.
xclampon   vghc       vghc       pull_on    vghc       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=1    ad=0.29   as=0.29   pd=2.58    ps=2.58
xclampoff  vghc       vghc       pull_off   vghc       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=1    ad=0.29   as=0.29   pd=2.58    ps=2.58

* Latch between VGH and VGHC restores the full swing. Its NMOS sit in deep
* n-well with their p-well on VGHC.
xlvon      level_on   pull_on    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xlvoff     level_off  pull_off   vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xlnon      level_on   level_off  vghc       vghc       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=1    ad=0.29   as=0.29   pd=2.58    ps=2.58
xlnoff     level_off  level_on   vghc       vghc       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=1    ad=0.29   as=0.29   pd=2.58    ps=2.58
xlevelcap  level_off  vgh        sky130_fd_pr__cap_mim_m3_1  w=5   l=5

* buffers, deep n-well NMOS on VGHC
* gate_off also drives xfastc, whose drain drags it below VGHC when the fast
* path starts. xb1n is wide enough to pull it back within a few ns.
xb1p       gate_off   level_on   vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58
xb1n       gate_off   level_on   vghc       vghc       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58
xb2p       gate_on    gate_off   vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58
xb2n       gate_on    gate_off   vghc       vghc       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58

*------------------------------------------------------------------------------
* GP driver
*------------------------------------------------------------------------------
* GP swings between VGH and VGHC, so the on-level is the rail itself
xup        gp         gate_on    vgh        vgh        sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58
* hold switch to VGHC, deep n-well NMOS, on while psw is high
xhold      gp         gate_on    vghc       vghc       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58

* Fast path to ground takes most of the gate charge off the rail. Its
* cascode cuts off one threshold above VGHC, where xhold takes over. The
* cascode's gate follows gate_off, so with psw low it turns off and GP's VGH
* never reaches the NMOS below (a gate on VGHC passed it on, 6.8 V over the
* NMOS cascode's gate).
xfastc     fast       gate_off   gp         vgh        sky130_fd_pr__pfet_g5v0d10v5  w=40    l=0.5  ad=11.6   as=11.6   pd=80.58   ps=80.58
* gate_off's fall couples into fast through xfastc's overlap while GP is
* still at VGH, and took xfastc to 10.51 V drain to source at fast_cold.
* 0.2 pF to ground cuts the dip.
xfastcap   fast       gnd        sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xfastn     fast       rail       fast_low   gnd        sky130_fd_pr__nfet_g5v0d10v5  w=16    l=0.5  ad=4.64   as=4.64   pd=32.58   ps=32.58
xfast      fast_low   psw        gnd        gnd        sky130_fd_pr__nfet_g5v0d10v5  w=16    l=0.5  ad=4.64   as=4.64   pd=32.58   ps=32.58
xlimfast   fast_low   rail       rail       rail       sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58
.ends
