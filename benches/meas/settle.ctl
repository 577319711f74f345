*------------------------------------------------------------------------------
* settle.ctl   VREF and VT error after a VFLK falling edge
*------------------------------------------------------------------------------
* The bench names the edge se_t0 and leaves se_vref and se_vt in the plot.
* Each level is its mean over the 1 us before the edge, and each error the
* larger excursion either way over the 100 ns after it.
.control
let se_from = se_t0 - 1u
let se_to = se_t0 + 100n
meas tran se_r0   avg se_vref from=$&se_from to=$&se_t0
meas tran se_rmax max se_vref from=$&se_t0 to=$&se_to
meas tran se_rmin min se_vref from=$&se_t0 to=$&se_to
meas tran se_v0   avg se_vt   from=$&se_from to=$&se_t0
meas tran se_vmax max se_vt   from=$&se_t0 to=$&se_to
meas tran se_vmin min se_vt   from=$&se_t0 to=$&se_to
let se_rup = se_rmax - se_r0
let se_rdn = se_r0 - se_rmin
let se_vup = se_vmax - se_v0
let se_vdn = se_v0 - se_vmin
let vref_edge_pct = 100*(se_rup + se_rdn + abs(se_rup - se_rdn))/2/se_r0
let vt_edge_pct = 100*(se_vup + se_vdn + abs(se_vup - se_vdn))/2/se_v0
echo "vref_edge_pct = $&vref_edge_pct"
echo "vt_edge_pct = $&vt_edge_pct"
.endc
