*------------------------------------------------------------------------------
* pac_out.spice   output switches to VGH, VADD and ground
*------------------------------------------------------------------------------
.subckt pac_out vgh vadd vghm gnd gp vghc hold zero

*------------------------------------------------------------------------------
* M_P and M_PC
*------------------------------------------------------------------------------
* 30 ohm for the pair at slow_hot; M_PC has only VGH/2 of drive at 8.5 V
xmp    mid    gp     vgh    vgh    sky130_fd_pr__pfet_g5v0d10v5  w=500  l=0.5  ad=145   as=145   pd=1000.58 ps=1000.58
xmpc   vghm   vghc   mid    vgh    sky130_fd_pr__pfet_g5v0d10v5  w=600  l=0.5  ad=174   as=174   pd=1200.58 ps=1200.58

*------------------------------------------------------------------------------
* M_Z
*------------------------------------------------------------------------------
* 1 nF from 10 V to 0.1 V in well under 20 us
xmz    vghm   zero   gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58

*------------------------------------------------------------------------------
* M_H
*------------------------------------------------------------------------------
* about 200 ohm with the gate at 0.9 VGH and the source at VADD
xmh    vghm   hgate  vadd   gnd    sky130_fd_pr__nfet_g5v0d10v5  w=40   l=0.5  ad=11.6  as=11.6  pd=80.58   ps=80.58

*------------------------------------------------------------------------------
* hold shifter
*------------------------------------------------------------------------------
* There is no VIN here, so the inverse of hold runs from a rail two NMOS
* thresholds under VGHC (about 2.5 V to 3.5 V). The inverter then stays off
* with hold at VIN and still drives hold_n from VGH alone, with VIN down.
xf1    vgh    vghc   rail1  gnd    sky130_fd_pr__nfet_g5v0d10v5  w=1    l=1    ad=0.29  as=0.29  pd=2.58    ps=2.58
xf2    vgh    rail1  rail   gnd    sky130_fd_pr__nfet_g5v0d10v5  w=1    l=1    ad=0.29  as=0.29  pd=2.58    ps=2.58
xhip   hold_n hold   rail   rail   sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58    ps=2.58
xhin   hold_n hold   gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58    ps=2.58

* latch: hold_a low while hold is high; cascodes on VGHC
xha    hold_a hold_b vgh    vgh    sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58    ps=4.58
xhb    hold_b hold_a vgh    vgh    sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58    ps=4.58
xhca   hcas_a vghc   hold_a hold_a sky130_fd_pr__pfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
xhcb   hcas_b vghc   hold_b hold_b sky130_fd_pr__pfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
xhna   hcas_a hold   gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
xhnb   hcas_b hold_n gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58

* gate drive: 1:9 divider puts hgate at 0.9 VGH, at most 5 V above VADD
* (VGH 10 V, VADD 4 V), for 0.3 uA while hold is high
xhs    htop   hold_a vgh    vgh    sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58    ps=4.58
xr1    htop   hgate  gnd  sky130_fd_pr__res_high_po_0p35  l=3230
xr2    hgate  hr2    gnd  sky130_fd_pr__res_high_po_0p35  l=3230
xr3    hr2    hr3    gnd  sky130_fd_pr__res_high_po_0p35  l=3230
xr4    hr3    hr4    gnd  sky130_fd_pr__res_high_po_0p35  l=3230
xr5    hr4    hr5    gnd  sky130_fd_pr__res_high_po_0p35  l=3230
xr6    hr5    hr6    gnd  sky130_fd_pr__res_high_po_0p35  l=3230
xr7    hr6    hr7    gnd  sky130_fd_pr__res_high_po_0p35  l=3230
xr8    hr7    hr8    gnd  sky130_fd_pr__res_high_po_0p35  l=3230
xr9    hr8    hr9    gnd  sky130_fd_pr__res_high_po_0p35  l=3230
xr10   hr9    gnd    gnd  sky130_fd_pr__res_high_po_0p35  l=3230

* fast turn-off ahead of psw
xhd    hgate  hold_n gnd    gnd    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
.ends
