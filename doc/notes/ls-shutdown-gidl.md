# pac_ls: shutdown leakage of off NMOS

## 1 Failure

pac_ls drew 0.13 uA from VGH in shutdown at fast_hot against its 0.1 uA budget. The input NMOS of
the level shifter and the fast pull-down path had 10 V on their drains with their gates at 0 V,
and the kit's nfet_g5v0d10v5 gives about 3 nA/um of gate-induced drain leakage there.

## 2 Fix

Each of these NMOS is cascoded by an NMOS with its gate on the logic rail (2/3 VGHC), which keeps
its drain near 2 V. The same cascodes were added to the hold shifter in pac_out. Shutdown current
at fast_hot fell to 40 nA for pac_ls and 37 nA for pac_out.
