# pac_integ: comparator delay

## 1 Failure

The first comparator was a five-transistor stage followed by an NMOS common-source stage, with
4 uA in each. Its delay was 56 ns to 68 ns over the corners, against 30 ns. Below the crossing
the first stage's output sits on GND. After the crossing it must rise to the second stage's
threshold with a current of only gm times the overdrive, which grows at about 0.3 mV/ns, while
the node carries the drain junctions of the 16 um wide input device.

## 2 Fix

The pair's drains reach the output through PMOS cascodes with their gates on GND, so the output
node holds only the cascode drain, the load mirror's output and a 1 um second-stage gate. The
tail current is raised, and the comparator draws 10.7 uA to 15.9 uA while CMP_EN is high, which
keeps the slowest corner (slow_cold) at 27.6 ns. A single output inverter drives TRIP. The offset sigma is 1.44 mV from 40 mismatch
draws at tt (pair 200 um2 each, load mirror 24 um2 each).
