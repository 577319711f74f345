# Function bench: run time and step size

## 1 Failure

The function bench took 4.5 minutes at tt on one thread, against its 120 s budget. Its transient
step of 2 ns also set the largest internal step, so 280 us of sequence gave 140,000 time points.

The sequence was then compressed to 250 us and the step raised to 20 ns, which ran in about 90 s
at tt. At fast_hot that run showed the hold switch closing 7 ns after the sink turned on, and the
fall then went through M_H. The same deck cut to 41.3 us gave the correct sequence with steps of
2 ns or 5 ns, and also with 20 ns and trtol = 1, so the DONE_L latch had flipped on a step of 6 ns
across the sink's turn-on, not in the circuit.

## 2 Fix

The function bench runs at a 5 ns step with trtol = 1, which tightens ngspice's truncation-error
control so that edges get small steps. With it, the DONE_L latch held at every corner, and the
whole 250 us sequence took 238 s to 290 s a corner on one thread (signoff sim, schematic). The
same setting sits in the include of the delay, slope, rise, iq and shutdown benches. The run time
is over the 120 s that the architecture allows in section 5.5; that budget is missed and is not
waived.

## 3 Later change

The latch flip was traced to DONE_L's lack of margin, and the circuit now carries the fix (see the
note on the DONE_L latch). trtol = 1 is removed from the function bench and from the include of
the whole-circuit benches. The function bench keeps its 5 ns step, because 10 ns and 20 ns steps
still gave glitches at the hold edge at fast_hot. It now takes 203 s to 245 s of CPU a corner on
one thread (schematic, 250 us of sequence, tt 245 s, slow_hot 233 s, fast_cold 211 s, slow_cold
208 s, fast_hot 203 s), still over the 120 s budget. Gear integration at the same step took 200 s
at tt and 230 s at fast_hot, so it was not kept.
