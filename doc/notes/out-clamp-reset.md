# pac_out: clamp node below ground

## 1 Failure

At fast_cold the blocking NMOS of M_H's gate clamp reached 10.7 V from drain to source, over the
10.5 V limit. When hold fell, the gate dropped from about 9.5 V to 0 V and coupled the floating
diode nodes of the clamp below ground. They stayed there, because a PMOS diode only conducts
toward its lower node, and the blocking device then held VGHM plus that offset once VGHM rose.
With the blocking device at the gate end, the same nodes were instead lifted above VGH by the
VGHM rise.

## 2 Fix

The blocking device sits at the VGHM end of the stack, and an NMOS on hold_n returns the stack's
last node to ground while M_H is off. The largest drain voltage in pac_out is now 10.22 V at
fast_cold (xhr, on the switch node of the gate drive).
