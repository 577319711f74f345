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
the loop stays closed at DC. The margins below come from signoff sim on the schematic, with the
final design of this round and the hints of the next paragraph.

| loop | tt | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| pm_iref1    | 86.4 | 86.6 | 87.2 | 93.0 | 86.4 |
| pm_ibh      | 88.6 | 88.9 | 88.9 | 88.2 | 88.4 |
| pm_vref_buf | 76.8 | 76.6 | 84.1 | 72.6 | 80.2 |
| pm_vt_buf   | 69.7 | 71.5 | 72.5 | 67.1 | 68.2 |

With the mismatch changes of the same round (Delay: mismatch of VREF against V') the
loaded copies of the IBH and VT decks found a wrong operating point at slow_hot, once with the
core at zero current and once with the core's VREF node at 1.86 V, and the loop gain never reached
1. Each deck now gives .nodeset hints on every copy's mirror gate (VIN - 1.1 V) and core VREF
node (0.6 V). The sink loop's deck, whose four pac_bgr copies supply VT and IB, failed its
operating point at fast_hot in the same way and gets the same hint on the mirror gates.

## 3 Still open

The sink loop's deck (pm_sink) now takes VT and IB from four pac_bgr copies in place of an ideal
V'. It gives 68.5, 70.8, 71.2 and 65.9 degrees at tt, slow_hot, slow_cold and fast_cold, against
72.8 to 76.7 degrees with the ideal source, because the follower's output impedance lets VT move
with the amplifier's tail. At fast_hot the operating point fails, also with hints on the mirror
gates, the core VREF nodes and VT, and ngspice's transient operating point ran for over 12 minutes
without an answer, so the row pm_sink stands in signoff/pending.
