# Delay: TRIP_L lost on a coarse time step

## 1 Failure

At fast_hot the delay testbench gave 2.987 us. TRIP_L in pac_logic set at the crossing, and 5 ns
later it was back in reset with both its set and reset inputs low. RUN rose again and the ramp
restarted from 0.115 V. The same deck with a 0.5 ns step limit gave 1.644 us. The design before
this work also gave 2.224 us at fast_hot in the same testbench, far from what its ramp explains.

## 2 Cause

The delay testbench steps at up to 5 ns. The logic nodes carry a few fF, so their charge is too
small for the step control, and ngspice crossed the whole path from TRIP through TRIP_L to CMP_EN
in one step. CMP_EN low then cleared TRIP at once. The trapezoidal rule carried the previous
step's large node currents forward, and TRIP_L rang back to its other state with nothing holding
it set.

## 3 Fix and open case

pac_integ now keeps TRIP up until the logic has settled, and makes TRIP's edge visible to the
step control.

- A keeper NMOS holds OUT2 low once TRIP is high, which also gives the output stage some
  hysteresis.
- OUT2 is released about 100 ns after CMP_EN falls, timed by a long NMOS into a 0.29 pF MIM.
- TRIP carries a 0.1 pF MIM, so its edge lasts a few ns and is resolved in small steps.

The release alone was not enough (2.718 us at fast_hot), because OUT2 floated and was kicked up
when the comparator turned off. With all three, fast_hot gives 1.711 us.

The same fault remains at the VFLK edge, where pac_integ cannot help. With R_T at 2701 um, fast_cold
gives 0.542 us. TRIP_L set within one 4 ns step (35.005 us to 35.009 us) as its reset was
released, with TRIP at GND throughout. The same deck with a 0.5 ns step limit gives 1.712 us.
TRIP_L needs capacitance on its own nodes in pac_logic, or the delay testbench a step limit near
0.5 ns (about five times its run time).
