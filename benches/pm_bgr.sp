pacslew pm_bgr bench
*------------------------------------------------------------------------------
* pm_bgr.sp   phase margin of the bandgap core loop
*------------------------------------------------------------------------------

*==============================================================================
* supplies
*==============================================================================
vvin   vin_s   0     {vdd}
rvin   vin_s   vin   0.5
cvin   vin     0     1u
vvgh   vgh_s   0     {vgh}
rvgh   vgh_s   vgh   0.5
cvgh   vgh     0     1u
ren    vin     en    1k

*==============================================================================
* loops
*==============================================================================
* The V-to-I and buffer loops sit in pm_bgr_aux.sp, because with all loops
* in one deck ngspice found no operating point at fast_hot.
* DC closes through the inductors. The test signal enters through the
* capacitor, and the other side of a split input is held at AC ground.
vinj   inj     0     dc 0 ac 1

* a: core loop broken at the gain stage, which every core path passes
xa     vin 0 en vref_a vt_a iref1_a ib_a ibh_a rdy_a a_a a_a b_a b_a amp_a ampin_a nt_a nt_a nh_a nh_a vg_a vg_a vref_a vt_a  pac_bgr_main
lbrm   amp_a   ampin_a  1e9
cbrm   inj     ampin_a  1
* gain stage gate moved off the amplifier output
cgm    amp_a   0      60f

* b: core loop broken at the amplifier inputs, with the tail bias held too,
* since the tail mirror closes a second path from the gain stage
xb     vin 0 en vref_b vt_b iref1_b ib_b ibh_b rdy_b a_b ain_b b_b bin_b amp_b amp_b nt_b nt_b nh_b nh_b vg_b vgt_b vref_b vt_b  pac_bgr_main
lbra   a_b     ain_b  1e9
cbra   ain_b   0      1
lbrb   b_b     bin_b  1e9
cbrb   inj     bin_b  1
lbrt   vg_b    vgt_b  1e9
cbrt   vgt_b   0      1
* amplifier and tail gates moved off A, B and the mirror gate
cga    a_b     0      25f
cgb    b_b     0      25f
cgt    vg_b    0      80f

*==============================================================================
* loads, one set per instance
*==============================================================================
.subckt pm_bgr_load vin vgh vref vt iref1 ib ibh
* pac_integ K1 mirror diode, eight units
xlr1   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr2   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr3   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr4   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr5   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr6   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr7   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
xlr8   iref1  iref1  vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=16   ad=0.58  as=0.58  pd=4.58    ps=4.58
* pac_sink bias diode and its switch
xlb    lbd    lbd    vin  vin  sky130_fd_pr__pfet_g5v0d10v5  w=20  l=1    ad=5.8   as=5.8   pd=40.58   ps=40.58
xlbs   ib     0      lbd  vin  sky130_fd_pr__pfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58    ps=8.58
* pac_ls resistor string, replica and cascode
xlhr   vgh    lhr    0    sky130_fd_pr__res_high_po_0p35  l=5152
xlhp   lhd    lhd    lhr  lhr  sky130_fd_pr__pfet_g5v0d10v5  w=160 l=0.5  ad=46.4  as=46.4  pd=320.58  ps=320.58
xlhc   lhd    vin    ibh  0    sky130_fd_pr__nfet_g5v0d10v5  w=4   l=1    ad=1.16  as=1.16  pd=8.58    ps=8.58
* gate and wire loads, VREF with the comparator pair
cvref  vref   0      0.65p
cvt    vt     0      0.3p
ciref1 iref1  0      30f
cib    ib     0      60f
cibh   ibh    0      60f
.ends pm_bgr_load

xla    vin vgh vref_a vt_a iref1_a ib_a ibh_a  pm_bgr_load
xlb    vin vgh vref_b vt_b iref1_b ib_b ibh_b  pm_bgr_load

* whole block, loop closed; it also brings pac_bgr's file into the run
xd     vin 0 en vref_d vt_d iref1_d ib_d ibh_d rdy_d  pac_bgr
xld    vin vgh vref_d vt_d iref1_d ib_d ibh_d  pm_bgr_load

.ac dec 20 1 1g
.control
run
let loopgain_a = -v(amp_a)/v(ampin_a)
let loopgain_b = -(v(b_b) - v(a_b))/(v(bin_b) - v(ain_b))

.endc
.include benches/meas/pm.ctl
.end
