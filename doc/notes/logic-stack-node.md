# pac_logic: series PMOS node pushed below ground

## 1 Failure

The function bench at tt gave |Vbs| = 6.1 V to 7.6 V at the middle node of NOR gates in
pac_logic (xrqs, xgs), against the model's 5.5 V. When VFLK rises, TRIP_L's and DONE_L's resets
switch both inputs of xrqs at once. The upper PMOS turns off as the lower one turns on, and the
lower device's channel charge is drawn from the now floating middle node, which fell to -0.4 V,
and to -2.8 V after the long hold. Nothing restores it until the upper device turns on again.

## 2 Status

xrqs now takes DONE_L at the VIN side of its stack, so the middle node is tied to VIN while the
two inputs switch together. The same drift was then found at other nodes left floating between
off devices, among them the kick switches of pac_bgr's start-up (xmgs, xmcs), which read up to
6.1 V at fast_hot. Holding the kick nodes at GND once RDY is high and in shutdown moved the worst
case to the next such node, and one bgr_start case (fast_hot, 1 ms ramp, Enable after the ramp)
then failed, so that change was taken back. The row vbs_stress stays listed in signoff/pending.

## 3 Later change

With the hold rail shared and the function bench at the default trtol, the same drift reached
5.81 V at tt and 7.16 V at fast_hot in the middle node of TRIP_L's set gate (xnset), then 7.33 V
at fast_hot in xgs once xnset's inputs were swapped (function bench, schematic). Every series
PMOS node of pac_logic's NOR gates now carries the drain of a 0.42 um by 4 um NMOS held off with
gate, source and body at GND. Its drain junction stops the node one diode drop below ground.
The series NMOS node of the NAND gates rose the other way, to 5.61 V at tt in xnrst, and carries
the drain of a PMOS held off on VIN, which stops it one diode drop above VIN.
