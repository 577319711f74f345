# pm_bgr: no operating point at fast_hot

## 1 Failure

At fast_hot the pm_bgr testbench printed no margin. Newton, gmin stepping and source stepping all
failed, and ngspice fell back to a transient operating point that left the cut copies of the
bandgap far from their working state. Each cut held a 1e9 H inductor and a 1 F capacitor. A
single closed copy of pac_bgr reached its operating point through dynamic gmin stepping, while a
deck with one closed copy and one inductor-cut copy did not.

## 2 Fix

The core loop is now cut by Tian's double injection: a series voltage source and a current
source into the driving side, both zero at DC, so the loop stays closed for the operating point.
Two copies are cut at the gain stage, one with the real loads and one with bare pins. The core
margin read 68.9 deg at tt, against 68.8 deg with the inductor cut, and 68.5 deg at fast_hot
(signoff sim, schematic).

## 3 Still open

The further loops (the two V-to-I converters and the two buffers) sit in pm_bgr_aux.sp with the
same injections on one copy. There the second AC analysis redoes the operating point and gmin
stepping fails even at tt, so those four project rows print no figure and stay listed in
signoff/pending. The inductor-cut deck had given 60.7 deg to 87.4 deg for them at four corners.
