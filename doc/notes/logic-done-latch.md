# pac_logic: DONE_L latch without margin

## 1 Failure

The function bench needed trtol = 1 and 5 ns steps to keep DONE_L in its state, and took 238 s to
309 s a corner. With the default trtol the latch flipped on its own.

A run of one VFLK period at fast_hot with a 1 ns largest step and the default trtol (schematic)
showed the circuit itself was correct but left no margin. AMP_EN fell with DONE_L and turned off
the DONE comparator, so DONE lasted 2 ns. The set pulse into the latch was gated by SINK, which also
falls with DONE_L, and lasted only 1.4 ns, barely longer than the latch took to set. The reset of
DONE_L was released by TRIP_L's own output, so both latches switched in the same instant.

The same period at 20 ns steps set DONE_L 10 ns after TRIP, with no DONE at all, and the whole
sequence at 20 ns failed at fast_hot (a fall at 7.8 V/us, a 1.4 ns HOLD pulse with VGHM at 9.9 V,
and 11.2 V across a sink device). At 5 ns steps and the default trtol, the hold edge at 62.59 us
drove DONE_L back to reset within one 1.3 ns step, and the sink ran again into the hold.

## 2 Fix

AMP_EN now falls one non-overlap delay after DONE_L, so DONE stays up for that delay. DONE is gated
by the delayed SINK, which blanks it while the sink turns on and keeps the set pulse up for one
delay after SINK falls (15 ns at fast_hot). DONE_L's reset is released one delay after TRIP_L
sets, so the two latches never switch together. Each node of DONE_L carries 55 fF of MIM
capacitance, so a kick from the hold edge cannot flip it within a few ns. With M_H widened (see
the note on the hold rail), the hold edge at 62.59 us then reset TRIP_L instead, within one step,
so TRIP_L's nodes carry the same capacitors.

The same fast_hot sequence to 63 us then ran clean at 5 ns steps with the default trtol, with the
DONE, DONE_L, SINK and HOLD edges in order. At 10 ns steps SINK still showed a 1.6 ns glitch, and
a run took longer than at 5 ns, so the function bench keeps 5 ns steps with the default trtol.
trtol = 1 is removed from the function bench and from the include of the whole-circuit benches.
