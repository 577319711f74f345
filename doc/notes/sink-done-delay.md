# pac_sink: DONE path delay

## 1 Failure

The first DONE comparator was a five-transistor stage followed by an NMOS common-source stage.
Its delay was 58 ns to 70 ns at tt. The first stage's output had to swing from its tail voltage
(about 2.8 V) down to the second stage's threshold, while the input overdrive grew only at
1.25 mV/ns on the tap.

## 2 Fix

The comparator is now a PMOS pair into two NMOS diodes, whose currents are mirrored 1:2 onto one
output node through an NMOS mirror and a PMOS mirror. That node swings rail to rail and drives
the DONE inverter directly. The delay from VGHM crossing VADD + 0.30 V to DONE is 13 ns to 32 ns
over the corners. The output is held at VIN while AMP_EN is low, so DONE starts low and shows no
glitch at enable.
