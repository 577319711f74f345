# pac_logic: TRIP_L lost at DONE with 5 ns steps

## 1 Failure

A `signoff run` with pac_bgr extracted gave no rise figure at fast_cold: VGHM was not at VADD
when the rise bench started its measurement. In that run VGHM fell after TRIP, DONE set DONE_L
at 37.567 us, and 5 ns later TRIP_L fell with its reset input low. RUN and CMP_EN came back, a
second delay started with VFLK still low, and VGHM rose to VGH and fell again at 39.5 us.

## 2 Cause

The step in which DONE_L set was 3 ns long, and within the next one TRIP_L went from 3.60 V to
1.18 V and its complement from 0 V to 2.19 V. The same deck with a 1 ns step limit held TRIP_L,
went to HOLD, and gave a rise of 62.6 ns. So the latch was crossed within one step, as TRIP was
in pac_integ before TRIP got its 0.1 pF load (delay-trip-ringing.md), and the trapezoidal rule rang it.

## 3 Fix

The rise bench runs with a 1 ns step limit: 62.6 ns to 97.5 ns over the five corners with pac_bgr
extracted (about 5.5 minutes a corner). The latch itself was not changed. The other benches on the
same VFLK period (delay, slope, delay_parts) and the function bench keep 5 ns and read their rows
in that run; they are not shown free of this effect at every corner.
