# Function bench: run time

## 1 Failure

The function bench took 4.5 minutes at tt on one thread, against its 120 s budget. Its transient
step of 2 ns also set the largest internal step, so 280 us of sequence gave 140,000 time points.

## 2 Fix

The sequence was compressed to 250 us and the step raised to 20 ns, which still lets ngspice take
small steps at every edge. On the delay bench at tt the delay read 1.357 us, 1.361 us and 1.344 us
with steps of 5 ns, 10 ns and 20 ns (schematic). The function bench at tt now runs in about 90 s.
