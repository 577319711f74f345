*------------------------------------------------------------------------------
* pac_sink.spice   5 mA discharge sink and DONE comparator
*------------------------------------------------------------------------------

* Core with the amplifier's feedback input (fb_amp), the top of R_S (fb_rs) and
* the bulk of M_S (sub) brought out for the loop and substrate benches.
.subckt pac_sink_core vin gnd vghm vadd vt ib amp_en sink done fb_amp fb_rs sub

* enable and steering logic
xmi1n   aenb   amp_en gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
xmi1p   aenb   amp_en vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
xmi2n   aen    aenb   gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
xmi2p   aen    aenb   vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
xmi3n   snb    sink   gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
xmi3p   snb    sink   vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58

* cascode gate drivers, gc = sink, gd = sink low and amp_en high
xmgcn   gc     snb    gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=6     l=0.5  ad=1.74    as=1.74    pd=12.58   ps=12.58  $ 0.2 pF of M_C gate in 1 ns
xmgcp   gc     snb    vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=15    l=0.5  ad=4.35    as=4.35    pd=30.58   ps=30.58
xmgdn1  gd     sink   gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=6     l=0.5  ad=1.74    as=1.74    pd=12.58   ps=12.58
xmgdn2  gd     aenb   gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=6     l=0.5  ad=1.74    as=1.74    pd=12.58   ps=12.58
xmgdp1  gdm    sink   vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=30    l=0.5  ad=8.7     as=8.7     pd=60.58   ps=60.58  $ series pair, twice the width
xmgdp2  gd     aenb   gdm    vin    sky130_fd_pr__pfet_g5v0d10v5  w=30    l=0.5  ad=8.7     as=8.7     pd=60.58   ps=60.58

* bias input, ib diode and its switch
* Ratios are set by width in the 20 um bin only, because narrow PMOS mirror well
* short of their width ratio. Bias mirrors use l=1, as DIBL at l=0.5 upsets the ratio.
xmbd    pb     pb     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8     as=5.8     pd=40.58   ps=40.58  $ 0.5 uA
xmbs    ib     aenb   pb     vin    sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
xmbu    pb     aen    vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58  $ holds the mirrors off
xmb1    nbi    pb     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=60    l=1    ad=17.4    as=17.4    pd=120.58  ps=120.58  $ 1.5 uA
xmb2    nbi    nbi    gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=20    l=1    ad=5.8     as=5.8     pd=40.58   ps=40.58
xmb2z   nbi    aenb   gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
xmb3    pt     nbi    gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=140   l=1    ad=40.6    as=40.6    pd=280.58  ps=280.58  $ 10 uA
xmb4    pt     pt     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8     as=5.8     pd=40.58   ps=40.58
xmb4u   pt     aen    vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58

* sink amplifier, PMOS pair into NMOS mirrors
xmat    tail   pt     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8     as=5.8     pd=40.58   ps=40.58  $ 10 uA
* The pair's wells sit on VIN. With the wells on the tail, the tail's step
* at AMP_EN reached VT through the gate and lifted it by 35% to 45%.
xma1    f1     fb_amp tail   vin    sky130_fd_pr__pfet_g5v0d10v5  w=40    l=2    ad=11.6    as=11.6    pd=80.58   ps=80.58
xma2    f2     vtf    tail   vin    sky130_fd_pr__pfet_g5v0d10v5  w=40    l=2    ad=11.6    as=11.6    pd=80.58   ps=80.58

* VT input filter
* The filter keeps the pair's turn-on charge off the VT pin. xma2 gives up
* about 50 fC as the tail charges and the pair comes into balance, more than
* the VT follower's 0.5 uA sink removes in 100 ns. On 4 pF the gate rises by
* 2%, and the charge leaves through 0.4 Mohm at under 30 nA.
xrvt    vt     vtf    gnd  sky130_fd_pr__res_high_po_0p35  l=400  $ RC 1.6 us, gate within 0.5% by TRIP
xcvt    vtf    gnd    sky130_fd_pr__cap_mim_m3_1  w=45 l=45  $ 4 pF

* loads, second stage and compensation
xma3d   f1     f1     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=8     l=4    ad=2.32    as=2.32    pd=16.58   ps=16.58
xma3    n3     f1     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=8     l=4    ad=2.32    as=2.32    pd=16.58   ps=16.58
xma4d   f2     f2     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=8     l=4    ad=2.32    as=2.32    pd=16.58   ps=16.58
xma4    ga     f2     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=8     l=4    ad=2.32    as=2.32    pd=16.58   ps=16.58  $ long channel for gain
xma5d   n3     n3     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=16    l=4    ad=4.64    as=4.64    pd=32.58   ps=32.58
xma5    ga     n3     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=16    l=4    ad=4.64    as=4.64    pd=32.58   ps=32.58
xmaz    ga     aenb   gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58  $ M_S off with amp_en low
xcc     ga     gnd    sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4  $ dominant pole, 1 pF

* M_S, R_S and the steering cascodes
* M_C and M_D share an isolated p-well tied to their sources, so their impact
* ionisation current returns through R_S and stays in I_dch.
xms     x      ga     fb_rs  sub    sky130_fd_pr__nfet_g5v0d10v5  w=240   l=0.5  ad=69.6    as=69.6    pd=480.58  ps=480.58  $ 5 mA at Vgs 1.3 V
xrs     fb_rs  gnd    gnd  sky130_fd_pr__res_generic_nd  w=40 l=40.4  $ 121 ohm, centres I_dch over the sheet spread
xmc     vghm   gc     x      x      sky130_fd_pr__nfet_g5v0d10v5  w=100   l=0.5  ad=29      as=29      pd=200.58  ps=200.58  $ on VGHM
xmd     vin    gd     x      x      sky130_fd_pr__nfet_g5v0d10v5  w=100   l=0.5  ad=29      as=29      pd=200.58  ps=200.58  $ dummy to VIN, matches M_C

* DONE dividers, 16/15 ratio puts the trip at VADD + 0.30 V at VADD 4.5 V
xrg1    vghm   g1     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg2    g1     g2     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg3    g2     g3     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg4    g3     g4     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg5    g4     g5     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg6    g5     g6     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg7    g6     g7     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg8    g7     g8     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg9    g8     g9     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg10   g9     g10    gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg11   g10    g11    gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrg12   g11    tgh    gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrh1    tgh    h1     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrh2    h1     h2     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrh3    h2     h3     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrh4    h3     bgh    gnd  sky130_fd_pr__res_high_po  w=1 l=37
xmdgc   bgh    vin    sgh    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5  ad=2.9     as=2.9     pd=20.58   ps=20.58  $ keeps VGHM off the switch, GIDL
xmdg    sgh    amp_en gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5  ad=2.9     as=2.9     pd=20.58   ps=20.58  $ divider enable
xra1    vadd   a1     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra2    a1     a2     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra3    a2     a3     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra4    a3     a4     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra5    a4     a5     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra6    a5     a6     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra7    a6     a7     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra8    a7     a8     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra9    a8     a9     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra10   a9     a10    gnd  sky130_fd_pr__res_high_po  w=1 l=37
xra11   a10    tad    gnd  sky130_fd_pr__res_high_po  w=1 l=35.7  $ trimmed for the comparator offset
xrb1    tad    b1     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrb2    b1     b2     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrb3    b2     b3     gnd  sky130_fd_pr__res_high_po  w=1 l=37
xrb4    b3     bad    gnd  sky130_fd_pr__res_high_po  w=1 l=37
xmdac   bad    vin    sad    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5  ad=2.9     as=2.9     pd=20.58   ps=20.58
xmda    sad    amp_en gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5  ad=2.9     as=2.9     pd=20.58   ps=20.58

* tap pass devices, gate on VIN limits the comparator inputs
xmpg    tgh    vin    cgh    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
xmpa    tad    vin    cad    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58

* DONE comparator, PMOS pair into NMOS diodes mirrored 1:2 onto co
xmct    ctail  pt     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=20    l=1    ad=5.8     as=5.8     pd=40.58   ps=40.58  $ 10 uA
xmca    na     cgh    ctail  ctail  sky130_fd_pr__pfet_g5v0d10v5  w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
xmcb    nb     cad    ctail  ctail  sky130_fd_pr__pfet_g5v0d10v5  w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
xmcad   na     na     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2    ad=1.16    as=1.16    pd=8.58    ps=8.58
xmcbd   nb     nb     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2    ad=1.16    as=1.16    pd=8.58    ps=8.58
xmcan1  co     na     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2    ad=1.16    as=1.16    pd=8.58    ps=8.58
xmcan2  co     na     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2    ad=1.16    as=1.16    pd=8.58    ps=8.58
xmcbn1  pc     nb     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2    ad=1.16    as=1.16    pd=8.58    ps=8.58
xmcbn2  pc     nb     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2    ad=1.16    as=1.16    pd=8.58    ps=8.58
xmcpd   pc     pc     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=8     l=2    ad=2.32    as=2.32    pd=16.58   ps=16.58
xmcp    co     pc     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=8     l=2    ad=2.32    as=2.32    pd=16.58   ps=16.58
xmcu    co     aen    vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58  $ co high while off, no DONE glitch
xmcpu   pc     aen    vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
xmon    done   co     gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
xmop    done   co     vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
.ends pac_sink_core

.subckt pac_sink vin gnd vghm vadd vt ib amp_en sink done
xcore vin gnd vghm vadd vt ib amp_en sink done fb fb gnd pac_sink_core
.ends pac_sink

