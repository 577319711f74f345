# pac_integ: TRIP held across a short VFLK pulse

## 1 Failure

TRIP was held by a keeper until pac_integ's release timer ran out, 60 ns to 100 ns after CMP_EN
fell. A VFLK-high pulse of 40 ns that began 10 ns after TRIP reset TRIP_L, but TRIP was still
high when VFLK fell again. TRIP_L set at that edge, SINK turned on, RUN never rose, and VGHM fell
0.1 V below VGH only 0.55 us after VFLK (the sink amplifier's own start-up). The trip_pulse
testbench on a copy of the design without the fix below gives 0.553 us at tt (schematic).

## 2 Fix

pac_logic gives TRIP_L's reset (VFLK high or ACT low) as TRIP_RESET through two inverters, and
pac_integ pulls OUT2 to VIN with it, which clears TRIP at once. The release timer still holds
TRIP for the logic's settling when no reset comes. The integ testbench raises TRIP_RESET 10 ns
after CMP_EN falls and prints the time from TRIP_RESET to TRIP falling (trip_clear_ns), 0.4 ns to
1.6 ns over the five corners (schematic).

The trip_pulse testbench runs the whole circuit twice. The first run finds TRIP after VFLK falls
at 35 us, and the second places the 40 ns pulse 10 ns after it. The delay is taken from the
pulse's falling edge, and the project row trip_pulse holds it to 1.5 us to 2.5 us. The figures
below are from pac_integ's schematic with C_E at 39 um, then from its extraction with C_E at
37.3 um (pac_integ: delay and comparator after extraction).

| corner | trip_us, schematic | delay_us, schematic | trip_us, extracted | delay_us, extracted |
|---|---|---|---|---|
| tt        | 1.952 | 1.991 | 1.949 | 1.989 |
| fast_cold | 1.680 | 1.711 | 1.693 | 1.722 |
| fast_hot  | 1.708 | 1.744 | 1.722 | 1.752 |
| slow_cold | 2.205 | 2.258 | 2.185 | 2.234 |
| slow_hot  | 2.233 | 2.292 | 2.214 | 2.271 |
