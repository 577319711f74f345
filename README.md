# pacslew

pacslew is a gate pulse modulation (GPM) controller in SKY130 for the TFT-LCD bias supply of an
automotive cluster display. When VFLK falls, VGH_M holds VGH for an on-chip 2.0 us delay, then
falls at 5 V/us into the 1 nF gate-driver load until VADD holds it. The delay is the time a
mirrored reference current takes to charge a MIM capacitor to VREF, so no external RC sets it.
Enable low holds VGH_M at 0 V.

## 1 Blocks

Each block is a hand-written SPICE subcircuit under spice/. The reference and the integrator are
also drawn in Magic from the kit's generators (layout/). The whole circuit is simulated with the
integrator's extracted netlist and the reference's schematic: with the reference extracted, the
vref_startup row fails at slow_cold, slow_hot and fast_hot (signoff/pending, extracted_pac_bgr).
The blocks are listed below.

| block | file | contents | view in the whole circuit |
|---|---|---|---|
| pac_bgr   | spice/pac_bgr.spice   | sub-1 V current-mode bandgap, start-up, VREF and VT buffers, I_REF1 = V'/R_T, bias currents, RDY | schematic (drawn in layout/pac_bgr.tcl, its extraction not used yet) |
| pac_integ | spice/pac_integ.spice | K1 mirror, C_E, reset steering, comparator, TRIP cleared by TRIP_RESET | extracted (layout/pac_integ.tcl) |
| pac_sink  | spice/pac_sink.spice  | amplifier forcing V' across R_S, sink with cascode, DONE detection | schematic |
| pac_ls    | spice/pac_ls.spice    | level shifter with the VGHC rail and the shifter rail shared with pac_out | schematic |
| pac_out   | spice/pac_out.spice   | output PMOS pair, hold switch and its shifter, pull-down | schematic |
| pac_logic | spice/pac_logic.spice | Schmitt inputs, TRIP and DONE latches, non-overlap | schematic |
| pac_gpm   | spice/pac_gpm.spice   | top, instances and estimated wire loads between blocks | schematic |

```
 VIN ─ pac_bgr ── VREF, VT, IREF1 ─ pac_integ ── TRIP ─┐
                  IB ─────────────── pac_sink ── DONE ─┤
                  IBH ─ pac_ls ── GP, VGHC, RAIL ─ pac_out ─┼── VGHM ── 1 nF
 EN, VFLK ─────────────────────────── pac_logic ◄──────────┘  RUN CMP_EN TRIP_RESET AMP_EN SINK HOLD PSW ZERO
```

The drawn blocks are shown below (KLayout pictures of build/gds, made by `make layout-png`).
pac_bgr is 676.0 um by 306.8 um (207,391 um2) and pac_integ 59,297 um2, the areas that signoff
reports for their drawn cells. Both are kit generator cells in rows, each terminal rising to a track
of its net in the channel above its row. In pac_bgr each channel and the spines take VIN, the
core's high-impedance nets, GND as their shield, the other analog nets, and last, past an empty
track, the nets that switch at start-up. The PNPs form a 3 by 3 array with the unit in the centre,
the mirror units that make VREF and V' one interdigitated row with dummies, the K1 mirror and the
comparator's input pair ABBA rows with dummies, and the ratioed resistors equal strips.

![pac_bgr layout](doc/pac_bgr_layout.png)

![pac_integ layout](doc/pac_integ_layout.png)

## 2 Results

The table below gives each row of the specification and the project's own rows as a `signoff run` of
signoff/pacslew.toml printed them in spec/table.md, run in the work tree of this commit's design
before the pm_sink testbench got its hints of VT. In that run pm_sink found no operating point at
slow_hot, so its row comes from `signoff sim` of pm_sink alone at the five corners with the hints.
pac_integ ran from its extraction (capacitance only) and every other block, pac_bgr included, from
its schematic; signoff's status column reads "on the schematic" for those rows. The figure is the
worst over the corners the row names, followed by the least and greatest where the row covers
several. A row that is missed stands in signoff/pending with its figure and reason. In the same run
signoff/pac_bgr.toml and signoff/pac_integ.toml passed drc, lvs, pex, their own row and their
planted layout fault. With pac_bgr extracted, the vref_startup row fails at slow_cold, slow_hot and
fast_hot (startup testbench: 1.88% at slow_hot, 1.58% at fast_hot). At slow_cold the testbench's
single figure, 0.83%, is one outcome of several: the same deck reads 0.77% to 1.33% when only its
largest time step or an unconnected source changes (note Delay: R_T's width at the passive
crossings, section 4). On the schematic the signed-off vref_startup figure at slow_cold likewise
moves to 0.92% with the time step (pac_bgr: start-up and quiescent current after extraction, section
5).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| falling-edge delay, VFLK falling through 50% to VGH_M 0.1 V below VGH, untrimmed; reference and integrator extracted once drawn | at least 1.5, at most 2.5 | 1.7211 | us | fast_cold | 1.7211 | 2.2557 | met on the schematic |
| falling-edge delay within 15% of 2.0 us | at least 1.7, at most 2.3 | 1.7211 | us | fast_cold | 1.7211 | 2.2557 | met on the schematic (stretch) |
| relative standard deviation of the delay over fixed-seed mismatch samples | at most 0.03 | 0.018091 |  | tt, sigma/mean of 30 samples | 0.018091 | 0.018091 | met on the schematic |
| VGH_M falling slope between 90% and 10% of the VGH-to-VADD swing, into 1 nF | at least 3.75, at most 6.25 | 5.6116 | V/us | fast_cold | 4.5057 | 5.6116 | met on the schematic |
| VGH_M rise from VADD to VGH, 10% to 90%, into 1 nF | at most 200 | 96.33 | ns | slow_hot | 62.36 | 96.33 | met on the schematic |
| enabled quiescent current from VIN, VADD and VGH together, VFLK static high and static low (the larger), from a transient | at most 8 | 6.2202 | uA | tt | 6.2202 | 6.2202 | met on the schematic |
| current from VIN, VADD and VGH together with Enable low, from a transient | at most 1 | 0.10147 | uA | fast_hot | 0.10147 | 0.10147 | met on the schematic |
| VREF error against its final value, 20 us after the start of a 10 us VIN ramp | at most 1 | 0.1256 | % | fast_hot | 0.043943 | 0.1256 | met on the schematic |
| the bandgap starts (VREF within 1% of final) after a VIN ramp of tramp seconds, with Enable high throughout (from_en = 0) or raised after the ramp (from_en = 1) | at least 1 | 1 |  | tt from_en=0 tramp=1e-06 | 1 | 1 | met on the schematic |
| phase margin of the discharge sink's loop with the 1 nF load on VGH_M | at least 45 | 72.221 | deg | fast_cold | 72.221 | 76.487 | met on the schematic |
| phase margin of the bandgap's amplifier loop | at least 45 | 56.165 | deg | fast_cold | 56.165 | 71.827 | met |
| the whole circuit, all blocks as transistors, through the sequence of Enable and VFLK: 1 where every output level and edge is right | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the same sequence at every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| largest gate voltage over the sequence, of every MOS, against the nearer of its source and drain | at most 5.5 | 5.3054 | V | fast_hot | 4.7613 | 5.3054 | met on the schematic |
| the real-number model's delay against the transistors' at the same corner, its parameters from block runs at that corner | at most 5 |  | % |  |  |  | not measured |
| smallest gate drive of M_P (VGH - GP) at the bench's VGH levels | at least 4.5 | 4.313 | V | slow_hot | 4.313 | 4.6535 | missed on the schematic |
| largest \|Vds\| of every MOS over the sequence | at most 10.5 | 10.445 | V | fast_cold | 8.6879 | 10.445 | met on the schematic |
| largest \|Vbs\| of every MOS over the sequence | at most 5.5 | 6.5963 | V | fast_hot | 4.7655 | 6.5963 | missed on the schematic |
| VGHM below VADD while the sink or the hold switch acts | at most 0.1 | 0 | V | tt | 0 | 0 | met on the schematic |
| phase margin of the I_REF1 V-to-I loop | at least 45 | 85.545 | deg | fast_hot | 85.545 | 95.953 | met on the schematic |
| phase margin of the IBH V-to-I loop | at least 45 | 88.207 | deg | fast_hot | 88.207 | 88.938 | met on the schematic |
| phase margin of the VREF buffer | at least 45 | 72.739 | deg | fast_hot | 72.739 | 83.406 | met on the schematic |
| phase margin of the VT buffer | at least 45 | 67.872 | deg | fast_hot | 67.872 | 72.97 | met on the schematic |
| longest time from HOLD rising to VGHM within 20 mV of VADD; a hold that never settles counts as 1 ms | at most 300 | 163.74 | ns | fast_hot | 91.149 | 163.74 | met on the schematic |
| ramp's linear part extrapolated back to RUN's edge, in % of VREF; a late start counts as a step down | at least -1, at most 1 | 0.49706 | % | fast_cold | -0.34384 | 0.49706 | met on the schematic |
| delay after a 40 ns VFLK-high pulse placed 10 ns after TRIP | at least 1.5, at most 2.5 | 1.7173 | us | fast_cold | 1.7173 | 2.2569 | met on the schematic |
| the bandgap starts in every mismatch sample after a 10 us VIN ramp with Enable high | at least 1 | 1 |  | slow_cold from_en=0 tramp=1e-05 sample 1 | 1 | 1 | met on the schematic |
| largest VREF error in the 100 ns after VFLK falls, against its level before the edge | at most 1 | 13.389 | % | fast_hot | 7.4008 | 13.389 | missed on the schematic |
| largest VT error in the 100 ns after VFLK falls, against its level before the edge | at most 1 | 0.33646 | % | fast_hot | 0.037892 | 0.33646 | met on the schematic |
| VREF from 130 us to 150 us in the bgr bench, well after RDY, with the neighbours in the state a delay starts in | at least 0.55, at most 0.65 | 0.58846 | V | fast_hot | 0.58846 | 0.59679 | met on the schematic |

## 3 Crossings

`make crossings` runs each block's own bench at eight crossings of the ranges that the five
sign-off corners miss (slow and cold, fast and hot at the lowest VIN, passives against
transistors, and the widest and narrowest output swings at both process ends). It is not part of
CI. doc/crossings.rst gives the table of the last run, and the rows it misses stand in
signoff/pending.

The whole circuit's delay and slope are held at six crossings of the passives against the
transistors (ff with high R and C, ss with low, each at 27 C, -40 C and 105 C) by
signoff/delay_crossings.toml, which CI runs. The slope is met there (4.50 V/us to 5.61 V/us). The
delay is not (1.496 us at ss_low_rc to 2.618 us at ff_high_rc), because R_T's width follows the
transistor corner, and stands in signoff/pending.

## 4 Use

`make` runs the whole circuit at the typical corner and prints its figures. `make test` runs the
measurement tests, draws the two blocks, writes the stress lines into build/, then runs
`signoff run` on every configuration in signoff/ and prints signoff/pending. CI runs `.ci/run`,
which calls `make test`. `make layout` draws pac_bgr and pac_integ into build/gds, and
`make layout-png` redraws their pictures.

The delay row holds from 23 us after Enable rises with the supplies up, when the delay
testbench's VFLK falls, and an earlier fall that comes before RDY is held until RDY and fails the
delay row.

The project needs the sign-off command `signoff`, ngspice, Tcl, Magic and netgen, the SKY130 kit
under $PDK_ROOT, and for the layout pictures KLayout's Python module ($PYTHON_EXE), because
KLayout offers no Tcl binding. The last line of a sign-off run is its verdict, and only SIGNOFF
PASS is signed off.
