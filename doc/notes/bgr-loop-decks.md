# pac_bgr: margins of the converter and buffer loops

## 1 Failure

The deck that held the four further loops of pac_bgr ran two AC analyses on one copy of the block,
one for each injection of Tian's method. The second analysis redid the operating point, gmin
stepping failed at every corner, and the rows pm_iref1, pm_ibh, pm_vref_buf and pm_vt_buf printed
nothing.

A first split, one loop to a deck with the two injections in two copies of the block in one AC run,
gave 191 to 197 degrees for the VT buffer at every corner. The loop gain rose back to about 1 near
-180 degrees between 300 kHz and 3 MHz, while the closed-loop output impedance of VT showed no
peak. The copies shared VIN, Enable and the neighbours' control nets. The current injection of
1 A into the VT follower's output swung that copy by about 1e5 V, and its supply current coupled
back into the copy with the 1 V voltage injection.

## 2 Fix

Each loop has a deck of its own (pm_iref1, pm_ibh, pm_vref_buf, pm_vt_buf). Each copy of
pac_bgr_main is wrapped with supplies of its own, so the copies meet only at GND. Copies v and i
carry the real neighbours (pac_integ, pac_sink and pac_ls in the state a delay starts in), and
copies w and j bare pins. One AC run serves both injections, so there is one operating point and
the loop stays closed at DC. The margins below come from signoff sim on the schematic.

| loop | tt | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| pm_iref1    | 86.6 | 98.3 | 87.4 | 92.5 | 86.6 |
| pm_ibh      | 88.7 | 88.6 | 89.0 | 88.3 | 88.5 |
| pm_vref_buf | 75.3 | 75.2 | 82.6 | 71.1 | 78.7 |
| pm_vt_buf   | 70.3 | 72.1 | 72.9 | 67.8 | 68.8 |

Note that the I_REF1 loop crosses over at 7.6 kHz at slow_hot against 42 kHz to 220 kHz at the
other corners.
