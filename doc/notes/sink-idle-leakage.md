# pac_sink: idle leakage from VGHM

## 1 Failure

With AMP_EN low, the block drew 96 nA from VGHM at fast_hot. The divider carries no current then,
so its enable switch (nfet, gate at 0 V) saw the full VGHM of 10 V on its drain. Its gate-induced
drain leakage flowed to the substrate. The same switch also sat at the 10.5 V drain limit.

## 2 Fix

Each divider's enable switch is cascoded by an NMOS with its gate on VIN, which limits the
switch's drain to about VIN - Vth. The idle current at fast_hot fell to 15 nA, and the cascode
sees at most 6.7 V from gate to drain.
