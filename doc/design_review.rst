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
3   GP on-level from a diode stack misses the window               blocking   VGHC regulated from IBH through a resistor ratio and a       gate_stress row, gp_drive_min_v
                                                                              PMOS replica, and GP's low level is VGHC
4   rise at slow_hot with the 2.2RC estimate                       serious    rise budgeted by integrating C dV/I_D, pull-down held on     rise row
5   R_S temperature coefficient moves the slope                    serious    sink forces V' across R_S on R_T's layer                     slope row
6   DONE tap carries VGHM to a comparator gate                     blocking   taps through NMOS pass devices with gates at VIN             gate_stress row
7   VGH up with Enable low lets GP settle low                      serious    GP powers up high and is held high while PSW is low          function row (both supply orders)
8   DONE too late, VGHM undershoots VADD                           minor      DONE at VADD + 0.30 V                                        undershoot_v on the function bench
9   ACT rising with VFLK low never enters the delay                minor      ACT rising with VFLK low enters the delay state             function bench case
10  K1 mirror current missing from the quiescent budget            minor      mirror always on, steered to GND in reset                    iq row
11  DONE high at the start of a delay from a low output latches    serious    DONE_L held reset outside the fall state, set only with      function bench, slope of every fall,
    DONE_L and gives a fast fall through M_H                                  SINK on                                                      planted fault done_latch_reset
12  GP pull-down cascode gated at VGH - 4.75 V stops GP near        serious    GP driven by an inverter between VGH and VGHC, so its low    gp_drive_min_v on the function bench,
    VGH - 3.7 V                                                               level is VGHC itself and no cascode gate sits below it       gate_stress row
=== ============================================================== ========== ============================================================ =====================================
