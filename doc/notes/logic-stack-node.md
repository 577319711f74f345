# pac_logic: series PMOS node pushed below ground

## 1 Failure

The function bench at tt gave |Vbs| = 6.1 V to 7.6 V at the middle node of NOR gates in
pac_logic (xrqs, xgs), against the model's 5.5 V. When VFLK rises, TRIP_L's and DONE_L's resets
switch both inputs of xrqs at once. The upper PMOS turns off as the lower one turns on, and the
lower device's channel charge is drawn from the now floating middle node, which fell to -0.4 V,
and to -2.8 V after the long hold. Nothing restores it until the upper device turns on again.

## 2 Status

Open, and listed in signoff/pending as the project row vbs_stress. The intended fix is to put the
input that turns on at the VIN side of each such stack, so the middle node is tied to VIN whenever
the gates switch together.
