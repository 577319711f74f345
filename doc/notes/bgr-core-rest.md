# pac_bgr: core resting with the PNPs off

## 1 Failure

The first cut settled at VREF = 19 mV and VT = 10 mV at tt, while RDY read 3.3 V. A stronger kick
did not help. The transient showed the kick lifting VREF to 2.4 V, after which the core fell back
and stayed there.

## 2 Cause

With R5 tied from VREF to both A and B, the two core nodes are loaded alike whenever the PNPs carry
no current. A and B then sit at the same voltage for any small mirror current, so the amplifier sees
no error, and by hand estimate any current up to about a third of nominal is an equilibrium. The
kick was released by a timer capacitor that the mirror charged, not by the core's state, so a kick
that overshot and collapsed left the core in that region. The same timer drove RDY, and subthreshold
leakage charged it within 150 us with the core off.

## 3 Fix

R5a is made 10% longer than R5b. With the PNPs off, A then sits above B by 10% of the R5 drop and
the amplifier drives the core up. At the operating point A and B lie within 0.2 V of VREF, so the
branch currents differ by less than 2 nA against 127 nA. The timer is replaced by level detectors
(pac_bgr: start-up kick overshoot and relaxation, section 3), which keep the kicks on until the
mirror and the gain stage carry about half their current.
