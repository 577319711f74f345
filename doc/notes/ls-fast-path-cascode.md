# pac_ls: fast pull-down passes VGH to its NMOS cascode

## 1 Failure

At the fast corners the function bench gave 6.6 V of gate stress at xfastn and a node voltage of
21.7 V at fast_low. With psw low, GP rises to VGH and the fast path's PMOS cascode, its gate on
VGHC, stays on as a pass device. Its drain followed GP to 10 V, so the NMOS cascode below, its gate
on the 3.2 V rail, saw 6.8 V from gate to drain, and the floating node under it was pushed far out
of range.

## 2 Fix

The PMOS cascode's gate now follows gate_off, which sits at VGH while psw is low, so the cascode is
off and fast stays low. A second NMOS cascode on VGHC was tried first and gave 5.44 V to 5.57 V of
gate stress at fast_hot when it started to conduct, so it was dropped. The shifter and output
benches at fast_hot then gave vg_max_v = 5.28 V and 5.22 V (schematic).
