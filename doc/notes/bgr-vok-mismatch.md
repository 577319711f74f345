# pac_bgr: RDY held low by vok under mismatch

## 1 Failure

The bgr_start testbench at slow_cold, with a 10 us VIN ramp and Enable following VIN, left RDY low
in 4 of 30 fixed-seed mismatch samples (samples 1, 4, 16 and 20, signoff sim with 30 samples,
schematic). VREF itself had settled near 0.58 V in each of them. At the end of those runs ok and
aok were high and vokb sat at VIN, so the vok detector alone held RDY low.

## 2 Cause

vok compares the current of a PMOS diode, R_u and a PNP with three reference units. It tripped near
2.8 V at slow_cold, 0.2 V under the lowest VIN, and its 4 um2 PMOS pair runs near weak inversion,
where a few millivolts of threshold mismatch move the mirrored current by tens of percent.

## 3 Fix

R_u is shortened from 3440 um to 2580 um, which lowers the trip at every corner, and the PMOS pair
is made 16 um2 each at the same W/L (w = 2 um, l = 8 um). The project row bgr_start_mc runs the
same case over 30 samples and every sample now starts (signoff sim, schematic). The 40 cases of
bgr_start and the startup testbench still pass at every corner. When RDY never rises, the
testbench now prints the end states of the three detectors (ok_v, aok_v, vokb_v).

## 4 Time step

Before this change one bgr_start case (fast_hot, 1 ms ramp, Enable after the ramp) failed once the
detectors had moved. With the 2 us step limit that the 1 ms ramp used, RDY toggled several times
after Enable and VREF was still 2.4% off 40 us later. The same netlist with a 100 ns step limit
starts cleanly, so the testbench now limits the step to 100 ns in every case.
