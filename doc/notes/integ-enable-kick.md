# pac_integ: comparator turn-on kick into C_E

## 1 Failure

The ramp reached VREF in 1.77 us at tt with a 40 um MIM, against 1.88 us for the same C_E and
mirror without the comparator. When CMP_EN rose, the tail of the input pair rose by about 1 V.
The pair's bodies were on the tail, so the gate-to-body charge of both input devices moved with
it. About 100 fC went into C_E (a step of 31 mV) and 60 fC into VREF. The tail source also hung
on IREF1 through a large device switched at its drain, and its channel charge moved the K1
mirror's gate by 26 mV as the ramp began.

## 2 Fix

The pair's bodies are on VIN, which removes the body term. The tail source is switched at its
source, and it is small (W = 3 um, L = 0.5 um), so little channel charge reaches IREF1. The
start-up hold is timed by a long switch into a MIM, with no gate on IREF1. The K1 gate now moves
by 1.8 mV to 3.3 mV at turn-on over the corners (iref1_up_mv). The comparator's input still adds
some capacitance to the ramp node, and C_E (39.7 um a side) is sized with the comparator in place.
