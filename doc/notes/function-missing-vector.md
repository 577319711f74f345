# Function measurement: missing vector read as a pass

## 1 Failure

A test deck without GP's node printed ok = 1 and a gate drive of 100 V. ngspice reports the failed
expressions and carries on, so every check that needed GP was skipped and nothing counted a miss.

## 2 Fix

The measurement first reads the first sample of every vector it uses into probe variables. A
missing vector leaves a probe undefined, every printed figure is built on the probes, and no figure
is then printed. The test function_no_gp covers it.
