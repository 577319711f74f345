# pac_ls: VGHC lift during the rise

## 1 Failure

With 20 pF on VGHC and the whole gate charge of M_P discharged into the rail through xhold, VGHC
rose 0.35 V during the VGHM rise at fast_hot. GP follows VGHC, so the smallest gate drive fell to
4.44 V to 4.46 V, below the 4.5 V that the rise budget assumes. The fast path to ground was too
weak to win against the pull-up during the shifter's delay, and xhold then took most of the charge.

## 2 Fix

The fast path was widened (40 um PMOS cascode, 16 um NMOS pair), the pull-up narrowed to 8 um and
xhold to 4 um, so GP reaches one threshold above VGHC through the fast path before xhold closes.
The decoupling was raised to 2 x 14.8 pF. The lift at fast_hot fell to 0.22 V and the smallest
drive rose to 4.55 V.
