*------------------------------------------------------------------------------
* pac_ls.spice   VIN to VGH gate shifter with regulated on-level
*------------------------------------------------------------------------------
.subckt pac_ls vin gnd vgh ibh psw gp vghc

*------------------------------------------------------------------------------
* on-level reference
*------------------------------------------------------------------------------
* IBH through ra sets level at VGH - 8*VREF. ra uses the unit segment of R_H
* (0.35 um high poly, 300 kohm), so the drop is a resistor ratio.
xra1   vgh    ra1    gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra2   ra1    ra2    gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra3   ra2    ra3    gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra4   ra3    ra4    gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra5   ra4    ra5    gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra6   ra5    ra6    gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra7   ra6    ra7    gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra8   ra7    ra8    gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra9   ra8    ra9    gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra10  ra9    ra10   gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra11  ra10   ra11   gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra12  ra11   ra12   gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra13  ra12   ra13   gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra14  ra13   ra14   gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra15  ra14   ra15   gnd  sky130_fd_pr__res_high_po_0p35  l=322
xra16  ra15   level  gnd  sky130_fd_pr__res_high_po_0p35  l=322

* replica of the clamp follower, 4x its width at 4x its current
xmr    bias   bias   level  level  sky130_fd_pr__pfet_g5v0d10v5  w=160  l=0.5  ad=46.4  as=46.4  pd=320.58  ps=320.58

* gate at VIN keeps the ibh port below VIN - Vth
xmc    bias   vin    ibh    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=1    ad=1.16  as=1.16  pd=8.58    ps=8.58

* bias holds through the clamp's gate kicks; 0.5 pF keeps its settling
* after enable (through ra) near 2 us
xcb    bias   vgh    sky130_fd_pr__cap_mim_m3_1  w=16  l=16

*------------------------------------------------------------------------------
* VGHC rail
*------------------------------------------------------------------------------
* Twelve equal subthreshold diodes split VGH in half without IBH, so the rail
* also holds in shutdown and while VGH ramps. Each well sits on its source.
xd1    d1     d1     vgh    vgh    sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd2    d2     d2     d1     d1     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd3    d3     d3     d2     d2     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd4    d4     d4     d3     d3     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd5    d5     d5     d4     d4     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd6    vghc   vghc   d5     d5     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd7    d7     d7     vghc   vghc   sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd8    d8     d8     d7     d7     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd9    d9     d9     d8     d8     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd10   d10    d10    d9     d9     sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd11   d11    d11    d10    d10    sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58
xd12   gnd    gnd    d11    d11    sky130_fd_pr__pfet_g5v0d10v5  w=1    l=10   ad=0.29  as=0.29  pd=2.58    ps=2.58

* 30 pF to VGH: the rail follows VGH steps, and M_PC's Miller charge on each
* VGHM edge moves it by about 0.1 V only
xcc    vghc   vgh    sky130_fd_pr__cap_mim_m3_1  w=122  l=122

*------------------------------------------------------------------------------
* input and latch
*------------------------------------------------------------------------------
xinp   psw_n  psw    vin    vin    sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58    ps=4.58
xinn   psw_n  psw    gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58    ps=2.58

* latch_b is high while psw is high; cascodes on VGHC keep both nodes within
* VGH - VGHC + |Vth| of VGH
xla    latch_a latch_b vgh  vgh    sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58    ps=4.58
xlb    latch_b latch_a vgh  vgh    sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58    ps=4.58
xca    cas_a  vghc   latch_a latch_a sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
xcb2   cas_b  vghc   latch_b latch_b sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
xna    cas_a  psw    gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
xnb    cas_b  psw_n  gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58

*------------------------------------------------------------------------------
* GP driver
*------------------------------------------------------------------------------
* pull-up, 30 ns into M_P's gate at the slow corners
xpu    gp     latch_b vgh   vgh    sky130_fd_pr__pfet_g5v0d10v5  w=20   l=0.5  ad=5.8   as=5.8   pd=40.58   ps=40.58

* The pull-down passes through the clamp follower xcl, whose gate sits one
* replica Vsg under the level, so GP stops at the level. xsw (isolated p-well)
* lifts the follower off GP while psw is low: with GP at VGH the follower's
* gate would otherwise sit 6 V under both of its terminals.
xsw    gp     latch_b clamp clamp  sky130_fd_pr__nfet_g5v0d10v5  w=40   l=0.5  ad=11.6  as=11.6  pd=80.58   ps=80.58
xcl    sink   bias   clamp  clamp  sky130_fd_pr__pfet_g5v0d10v5  w=40   l=0.5  ad=11.6  as=11.6  pd=80.58   ps=80.58
xpd    sink   psw    gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5  ad=2.9   as=2.9   pd=20.58   ps=20.58

* keeper: holds GP high with VIN down, and sets the follower's current at
* IBH/4 while psw is high
xrk1   vgh    rk1    gnd  sky130_fd_pr__res_high_po_0p35  l=2584
xrk2   rk1    rk2    gnd  sky130_fd_pr__res_high_po_0p35  l=2584
xrk3   rk2    rk3    gnd  sky130_fd_pr__res_high_po_0p35  l=2584
xrk4   rk3    rk4    gnd  sky130_fd_pr__res_high_po_0p35  l=2584
xrk5   rk4    rk5    gnd  sky130_fd_pr__res_high_po_0p35  l=2584
xrk6   rk5    rk6    gnd  sky130_fd_pr__res_high_po_0p35  l=2584
xrk7   rk6    rk7    gnd  sky130_fd_pr__res_high_po_0p35  l=2584
xrk8   rk7    gp     gnd  sky130_fd_pr__res_high_po_0p35  l=2584
.ends
