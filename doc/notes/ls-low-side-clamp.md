# pac_ls and pac_out: floating nodes under the NMOS cascodes

## 1 Failure

Once both shifters take the divider rail, their NMOS cascodes have about 3.4 V on the gate at
fast_hot. When an input turns off, the node between the input device and its cascode floats. In
the function bench at fast_hot (schematic, 5 ns steps) the node under pac_ls's cascode rose to
7.2 V within one step of PSW falling, and the node under pac_out's cascode stayed at 6.1 V through
the high state. |Vbs| of the cascodes reached 7.5 V against the model's 5.5 V.

## 2 Fix

Each such node (two in each shifter, and the fast path's in pac_ls) has a 1 um PMOS to the rail,
gate and body on the rail. It conducts only when the node rises a threshold above the rail, and is
off while the input pulls the node to ground. In the next function bench at fast_hot the largest
|Vbs| moved to a series node of pac_logic (7.16 V), which the open row vbs_stress already covers.
