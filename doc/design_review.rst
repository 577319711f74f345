Design review
=============

The plan was reviewed against the specification before design work. The table gives each failing
case, its severity, the fix carried by the design, and the row or figure that must cover it. A
covering run that does not exist yet is listed in signoff/pending.

=== ============================================================== ========== ============================================================ =====================================
#   failing case                                                   severity   fix                                                          covered by
=== ============================================================== ========== ============================================================ =====================================
1   sink cascode impact ionisation lifts the slope at fast corners blocking   M_C in an isolated p-well, body on its source                slope row, every corner
2   M_P gate-induced leakage in shutdown at fast_hot               blocking   cascode M_PC on VGHC                                         shutdown row
3   GP on-level from a diode stack misses the window               blocking   VGHC regulated from IBH through a resistor ratio and a PMOS  gate_stress row, gp_drive_min_v
                                                                              replica, and GP's low level is VGHC
4   rise at slow_hot with the 2.2RC estimate                       serious    rise budgeted by integrating C dV/I_D, pull-down held on     rise row
5   R_S temperature coefficient moves the slope                    serious    sink forces V' across R_S on R_T's layer                     slope row
6   DONE tap carries VGHM to a comparator gate                     blocking   taps through NMOS pass devices with gates at VIN             gate_stress row
7   VGH up with Enable low lets GP settle low                      serious    GP powers up high and is held high while PSW is low          function row (both supply orders)
8   DONE too late, VGHM undershoots VADD                           minor      DONE at VADD + 0.30 V                                        undershoot_v on the function bench
9   ACT rising with VFLK low never enters the delay                minor      ACT rising with VFLK low enters the delay state              function bench case
10  K1 mirror current missing from the quiescent budget            minor      mirror always on, steered to GND in reset                    iq row
11  DONE high at the start of a delay from a low output latches    serious    DONE_L held reset outside the fall state, set only with SINK function bench, slope of every fall,
    DONE_L and gives a fast fall through M_H                                  on                                                           planted fault done_latch_reset
12  GP pull-down cascode gated at VGH - 4.75 V stops GP near VGH - serious    GP driven by an inverter between VGH and VGHC, so its low    gp_drive_min_v on the function bench,
    3.7 V                                                                     level is VGHC itself and no cascode gate sits below it       gate_stress row
=== ============================================================== ========== ============================================================ =====================================

Review of the first whole circuit
---------------------------------

The whole circuit was then reviewed as built. The table gives each failing case as it was run
again here, its severity, the fix, and the row or case that covers it. Figures come from the
schematic unless the extraction of pac_integ is named.

=== ============================================================== ========== ============================================================ =====================================
#   failing case                                                   severity   fix                                                          covered by
=== ============================================================== ========== ============================================================ =====================================
13  One VFLK period at slow_cold: pac_out's own divider rail sat   blocking   pac_ls's divider rail is a port of both shifters and         project row hold_settle (every
    at 0.44 V, M_H's gate at 0.38 V, and VGHM stayed 0.151 V above            pac_out's divider is gone. M_H is 48 um wide, 74 ohm at      corner); function bench VADD level
    VADD through the hold. The function bench's 0.3 V window                  fast_hot in the out bench. Settling 87 ns to 157 ns over the within 30 mV; tests in tests/meas
    passed it.                                                                corners (function bench).
14  Comparator turn-on kicked C_E: the ramp extrapolated back to   serious    The ramp-side gate of the input pair is held on GND for      project row ramp_kick (integ bench,
    RUN stood at 6.4% of VREF at tt and 13% at fast_hot, and                  about 100 ns after CMP_EN and then joined to the ramp. The   every corner, pac_integ extracted);
    shortened the fast_hot delay by 12%.                                      load mirror is 8/2. ramp_kick_pct is -0.34% to 0.49% over    planted fault pair_bulk_tail
                                                                              the corners (extracted). C_E re-centred at 37.3 um.
15  VT jumped 35% to 45% and VREF 7% to 13% in the 100 ns after    serious    pac_sink's input pair has its wells on VIN and takes VT      project rows vref_edge and vt_edge
    each VFLK falling edge, and VREF fell 35% for 0.5 us after                through 0.4 Mohm with 4 pF at its gate, and the VT           (delay_parts bench, every corner),
    TRIP, so a delay could start against a wrong VREF.                        follower's sink has a diode of its own, off the IB mirror    vref_edge in signoff/pending;
                                                                              gate that the ib pin's step lifts. VT moves 0.04% to 0.34%.  function bench figure vref_err_pct
                                                                              VREF's kick comes from the comparator switching against a
                                                                              buffer that sources only its mirror units, and is still 7.4%
                                                                              to 13%. Open.
16  A 40 ns VFLK-high pulse 10 ns after TRIP: TRIP still high when blocking   pac_logic gives TRIP_L's reset as TRIP_RESET and pac_integ   function bench case at 252 us (every
    VFLK fell again, SINK turned on and VGHM fell 0.553 us after              clears TRIP with it, 0.4 ns to 1.6 ns after it rises.        corner); project row trip_pulse
    the pulse (trip_pulse bench on a copy without the fix, tt).                                                                            (delay after the pulse, every corner)
17  bgr_start at slow_cold over 30 mismatch samples: RDY never     blocking   vok held RDY low. R_u is 2580 um instead of 3440 um and      project row bgr_start_mc (30 samples
    rose in samples 1, 4, 16 and 20, with ok and aok high.                    vok's PMOS pair 16 um2 a device instead of 4 um2. 30 of 30   at slow_cold); bgr_start row
                                                                              samples and all 40 bgr_start cases start.
18  Block benches drove their block from ideal sources or copies   serious    Every block bench places the project's own neighbours:       the rows on each bench
    of devices: pm_sink's VT, the IBH load of startup and                     pac_bgr for bias in integ, sink, pm_sink, out and ls;
    bgr_start, the integ bench's 1 uA and 0.6 V, the IBH of the               pac_integ, pac_sink and pac_ls as the bandgap's loads;
    out and ls benches, the sink bench's copy of M_P and its                  pac_out to precharge VGHM and pac_logic as DONE's load in
    inverter load.                                                            sink; pac_sink's own fall, ended by its DONE, in out.
19  One period at fast_hot with a 1 ns step and the default trtol: serious    AMP_EN falls one non-overlap delay after DONE_L, DONE is     function bench at every corner with
    DONE lasted 2 ns and DONE_L's set pulse 1.4 ns; at 20 ns steps            gated by the delayed SINK, DONE_L's reset is released one    the default trtol
    DONE_L set with no DONE.                                                  delay after TRIP_L sets, and both latches carry 55 fF a
                                                                              node. trtol = 1 is gone; 5 ns steps remain.
20  By reading: M_H's gate clamp near 5.4 V at ss, -40 C, VGH 10   serious if Not shown. The out bench at slow_cold with VGH 10 V and VADD crossings ss_vgh10_vadd4 and
    V, VADD 4 V; VGH - VGHC near 5.2 V on a VGH ramp with Enable   shown      4 V gives 4.99 V; the function bench ramps VGH with Enable   ff_vgh10_vadd4 (hold_gate row);
    high.                                                                     high and gives at most 4.73 V. Nothing was changed.          function bench VGH ramp case
21  pm_iref1, pm_ibh, pm_vref_buf and pm_vt_buf printed nothing:   blocking   One loop to a deck, each by Tian's method in one AC run, the the four project rows, every corner
    the second AC analysis of their deck lost its operating point.            two injections in two copies of the block on supplies of
                                                                              their own, with nodesets on each copy's mirror gate and core
                                                                              VREF.
22  Delay mismatch 3.34% at tt over 30 samples, 72% of the         blocking   Core amplifier pair 72 um2 a device instead of 8 um2, and    delay_sigma row; the delay_parts
    variance from V' against the core's VREF node.                            every unit of the A, B, VREF, diode and V' legs built of     bench records the shares per sample
                                                                              four 1 um by 10 um devices. 1.60% at tt (delay bench, 30
                                                                              samples, pac_integ extracted).
23  16,000 generated stress lines committed; pac_out repeated      minor      Stress lines are written into build/ by ``make stress``      CI builds them from source; the
    pac_ls's 48-device divider.                                               before every bench run. One divider (see 13).                planted faults rebuild them
=== ============================================================== ========== ============================================================ =====================================

Review of the drawn bandgap
---------------------------

pac_bgr's extraction was then simulated in the whole circuit. Each entry gives the failing case
as run here, its severity, the fix, and what covers it. The notes under doc/notes/ hold the runs.

24. **Extraction couplings and the ready capacitor's wiring** (serious). With pac_bgr extracted,
    iq read 27.7 uA at tt, vref_startup 1.59% and RDY came 5 us late (startup and iq benches, tt):
    okb ran beside the mirror gate, ct's node ran on a spine and two tracks (190 fF), and the core's
    high-impedance nets lay beside slewing drive nodes. Fix: ct beside the ready logic, and every
    channel and the spines ordered VIN, core nets, GND, other analog nets, an empty track, switching
    nets. Covered by iq and vref_startup; with pac_bgr extracted, vref_startup is still missed at
    slow_cold (3.79%), slow_hot (1.91%) and fast_hot (1.40%) after three recorded attempts
    (bgr-extracted.md), so the whole circuit simulates pac_bgr's schematic and the item stands in
    signoff/pending as extracted_pac_bgr.
25. **Core left dead at RDY's edge** (blocking). bgr_vref 0.037 V at tt (schematic): at RDY the
    detectors turned to "not ready" while rdyb was still falling. Fix: the detectors are held in
    the states they read once RDY is high (bgr-ready-race.md, attempt 4). Covered by bgr_vref at
    every corner.
26. **Loop decks on the flat extraction** (serious). The loop cuts are nets of pac_bgr_main that
    the extraction does not bring out, and pm_sink found no operating point at slow_hot with four
    extracted copies. Fix: every loop deck includes pac_bgr's schematic and places pac_bgr_main;
    the ready capacitor gets a hint of the ready state, since the latch holds either state at DC.
    Covered by pm_bgr, pm_sink and the four project loop rows at every corner.
27. **TRIP_L lost at DONE in one 5 ns step** (serious as seen, numerical). The rise bench at
    fast_cold with pac_bgr extracted restarted the delay at DONE; with a 1 ns step limit the latch
    held (logic-latch-step.md). Fix: the rise bench steps at 1 ns. The other benches of that VFLK
    period keep 5 ns and are not shown free of the effect.
28. **VREF kick at CMP_EN** (finding 15, serious). Three recorded attempts (an RC filter at the
    port, a keeper current on the comparator's tail, a cancelling capacitor) did not meet
    vref_edge at every corner without breaking another row (delay-vref-edge.md). Still open in
    signoff/pending.
29. **A floating node in pac_sink's gd driver** (serious). vbs_stress 6.64 V at fast_hot on
    xmgdp2 (function bench, schematic): the node between the series PMOS pair took their channel
    charge as SINK rose and sat at -3 V through every fall. An NMOS holding it at GND while SINK
    is high met vbs_stress at every corner but, in its clean-clone run, pm_sink lost its operating
    point at slow_hot and vref_startup read 1.23% at slow_cold (sink-gd-node.md). Not kept; still
    open in signoff/pending.
30. **The start-up figure at slow_cold hangs on the time step** (serious). vref_startup at
    slow_cold reads 0.12% as signed off and 0.92% when an unconnected pulse source is added to the
    deck (startup bench, schematic): ok falls back while the core's current sags after the mirror
    gate kick, fires the kick again, and where its comparator turns over decides the figure.
    Hysteresis on ok made it steady at 0.81% (0.93% with the pulse). Not fixed; the row is met as
    signed off with no margin that can be relied on (bgr-extracted.md, section 5).
31. **Path from the mirror gate to GND at RDY's edge** (serious with the extraction). xmgr (gate
    rdyb) turns off while xmgq (gate rdy) turns on, and the extracted tt figure read 0.33% or
    2.17% depending on the time step; without xmgq it read 0.35% and 0.34%. Not changed, because
    xmgq holds kgs against drift; a break-before-make order is to be drawn. Covered by
    vref_startup once pac_bgr's extraction is simulated (extracted_pac_bgr).
32. **gd driver, attempts 2 and 3 of entry 29** (serious). The pair swapped: 6.77 V, gdm floats
    whenever AMP_EN is low. Swapped with an NMOS making gdm an inverter output: vbs_stress met
    (5.32 V at fast_hot) but function, hold_settle and undershoot missed. pm_sink's lost operating
    point at slow_hot in those runs came with the VT filter; the deck's hints of VT restore it. Neither kept (sink-gd-node.md); vbs_stress stays in signoff/pending.
33. **Delay at the passive crossings** (serious). 2.618 us at ff with high R and C: R_T's 0.5 um
    width follows the transistor corner. A 2 um thick-oxide R_T met it but moved the extracted
    start-up; not kept (delay_crossings in signoff/pending).
