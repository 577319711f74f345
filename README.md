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

The table below gives each row of the specification and the project's own rows as the last whole
`signoff run` printed them, all on schematics (no block is drawn yet). The figure is the worst over
the corners the row names, followed by the least and greatest where the row covers several.

RESULTS_TABLE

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
