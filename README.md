# pacslew

pacslew is a gate pulse modulation (GPM) controller in SKY130 for the TFT-LCD bias supply of an
automotive cluster display. When VFLK falls, VGH_M holds VGH for an on-chip 2.0 us delay, then
falls at 5 V/us into the 1 nF gate-driver load until VADD holds it. The delay is the time a
mirrored reference current takes to charge a MIM capacitor to VREF, so no external RC sets it.
Enable low holds VGH_M at 0 V.

## 1 Blocks

Each block is a hand-written SPICE subcircuit under spice/. The blocks are listed below.

| block | file | contents |
|---|---|---|
| pac_bgr   | spice/pac_bgr.spice   | sub-1 V current-mode bandgap, start-up, VREF, V', I_REF1 = V'/R_T, bias currents, RDY |
| pac_integ | spice/pac_integ.spice | K1 mirror, C_E, reset steering, comparator |
| pac_sink  | spice/pac_sink.spice  | amplifier forcing V' across R_S, sink with cascode, DONE detection |
| pac_ls    | spice/pac_ls.spice    | level shifter with the regulated GP on-level and the VGHC rail |
| pac_out   | spice/pac_out.spice   | output PMOS pair, hold switch, pull-down |
| pac_logic | spice/pac_logic.spice | Schmitt inputs, TRIP and DONE latches, non-overlap |
| pac_gpm   | spice/pac_gpm.spice   | top, instances and estimated wire loads |

```
 VIN ─ pac_bgr ── VREF, VT, IREF1 ─ pac_integ ── TRIP ─┐
                  IB ─────────────── pac_sink ── DONE ─┤
                  IBH ─ pac_ls ── GP, VGHC ─ pac_out ─┼── VGHM ── 1 nF
 EN, VFLK ─────────────────────────── pac_logic ◄─────┘  RUN CMP_EN AMP_EN SINK HOLD PSW ZERO
```

## 2 Results

The table below gives each row of the specification and the project's own rows as a whole
`signoff run` printed them in `.ci/run` on a clean clone, all on schematics (no block is drawn
yet). The figure is the worst over the corners the row names, followed by the least and greatest
where the row covers several.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| delay | at least 1.5, at most 2.5 | 1.706 | us | fast_cold | 1.706 | 2.283 | met |
| delay_stretch | at least 1.7, at most 2.3 | 1.706 | us | fast_cold | 1.706 | 2.283 | met (stretch) |
| delay_sigma | at most 0.03 | 0.03337 |  | tt, sigma/mean of 30 samples | 0.03337 | 0.03337 | missed |
| slope | at least 3.75, at most 6.25 | 5.611 | V/us | fast_cold | 4.484 | 5.611 | met |
| rise | at most 200 | 96.78 | ns | slow_hot | 62.52 | 96.78 | met |
| iq | at most 8 | 5.834 | uA | tt | 5.834 | 5.834 | met |
| shutdown | at most 1 | 0.1175 | uA | fast_hot | 0.1175 | 0.1175 | met |
| vref_startup | at most 1 | 0.2488 | % | fast_hot | 0.002913 | 0.2488 | met |
| bgr_start | at least 1 | 1 |  | tt from_en=0 tramp=1e-06 | 1 | 1 | met |
| pm_sink | at least 45 | 72.77 | deg | fast_cold | 72.77 | 76.68 | met |
| pm_bgr | at least 45 | 65.01 | deg | fast_cold | 65.01 | 72.61 | met |
| function_tt | at least 1 | 1 |  | tt | 1 | 1 | met |
| function | at least 1 | 1 |  | tt | 1 | 1 | met |
| gate_stress | at most 5.5 | 5.2 | V | fast_cold | 4.761 | 5.2 | met |
| model | at most 5 |  | % |  |  |  | not measured |
| gp_drive | at least 4.5 | 4.103 | V | slow_hot | 4.103 | 4.656 | missed |
| vds_stress | at most 10.5 | 10.32 | V | fast_cold | 8.688 | 10.32 | met |
| vbs_stress | at most 5.5 | 6.106 | V | fast_hot | 4.719 | 6.106 | missed |
| undershoot | at most 0.1 | 0 | V | tt | 0 | 0 | met |
| pm_iref1 | at least 45 |  | deg |  |  |  | not measured |
| pm_ibh | at least 45 |  | deg |  |  |  | not measured |
| pm_vref_buf | at least 45 |  | deg |  |  |  | not measured |
| pm_vt_buf | at least 45 |  | deg |  |  |  | not measured |

A row that is missed stands in signoff/pending with its figure and reason. Every locked row of the
circuit is met on schematics at every corner it names, except the delay's mismatch (delay_sigma),
and the real-number model is not built yet. Of the project's own rows, M_P's gate drive falls
under 4.5 V at the slow corners, and the margins of the bandgap's further loops are not measured
yet. The function bench takes 4 to 5 minutes a corner on one thread.

## 3 Use

`make` runs the whole circuit at the typical corner and prints its figures. `make test` runs the
measurement tests, then `signoff run` on every configuration in signoff/, then prints
signoff/pending. CI runs `.ci/run`, which calls `make test`.

The project needs the sign-off command `signoff`, ngspice, Tcl and the SKY130 kit under
$PDK_ROOT. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off.
