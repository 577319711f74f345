# Delay: no operating point for pm_bgr at fast_hot (open)

## 1 Failure

At fast_hot the pm_bgr testbench prints no margin. Newton, gmin stepping and source stepping all
fail, and ngspice falls back to a transient operating point. That leaves instance a with VREF at
0.39 V and instance b with VREF at 2.98 V and its mirror gate at 0.71 V, and the crossings are
not found. The design before this work fails in the same way at this corner.

## 2 Cause

Not found. pac_bgr alone reaches its operating point at fast_hot through true gmin stepping,
which fails once the testbench holds five copies. The transient fallback cannot help, because
each broken loop holds a 1e9 H inductor and a 1 F capacitor, whose resonance is far longer than
any pseudo-transient.

## 3 Status

Open. Neither a .nodeset on the mirror gates, the ready nodes and the core VREF nodes, nor higher
iteration and stepping limits, nor a 1e11 ohm shunt on every node gave an operating point. One
circuit per broken loop, each solved on its own, is the next step. The four other corners give
the margins below.

| corner | pm_deg | pm_vref_buf_deg | pm_vt_buf_deg | pm_iref1_deg | design |
|---|---|---|---|---|---|
| tt        | 68.8 | 62.6 | 64.3 | 86.7 | final |
| fast_cold | 64.9 | 63.1 | 62.5 | 86.7 | final |
| slow_hot  | 76.6 | 60.7 | 83.0 | 86.9 | buffers on their own rail, follower 0.8 pF |
| slow_cold | 73.8 | 66.9 | 83.3 | 87.4 | buffers on their own rail, follower 0.8 pF |
