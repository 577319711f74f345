# pac_out: M_H gate drive

## 1 Failure

The first cut took M_H's gate from a 30 Mohm poly divider at 0.9 VGH. It turned on slowly, took a
large area, and in the whole circuit at tt the hold shifter reached 7.19 V from gate to nearer
terminal, because VGHC was stuck near VGH. The first version of the drive below, with 0.4 pF and
a 20 um M_H, gave 270 ohm at slow_hot with VGH 8.5 V and VADD 5 V. The clamp then limits the gate
to 3.1 V above VGHM, and the body sits 5 V below the source.

## 2 Fix

M_H's gate is driven from VGH through a cascoded PMOS switch, a 6 Mohm high-poly resistor and 1 pF
across it. The capacitor moves the gate within a few ns. The resistor limits the static current
through the clamp, four PMOS diodes and a deep n-well blocking NMOS to VGHM, to 0.40 uA at worst
(slow_hot with VGH 10 V and VADD 4 V). M_H was widened to 28 um. Its on-resistance is 62 ohm to
126 ohm over the corners and 169 ohm at that crossing. The gate reaches 2.5 V above VADD within
2.4 ns of hold and falls below VADD + 1 V within 9 ns of hold falling. The clamp holds the gate at
most 4.5 V above VGHM at the five corners. With VGH 10 V and VADD 4 V the capacitor's step lifts
it to 5.13 V above VGHM for a few ns at slow_hot, inside the 5.5 V gate limit, and the clamp held
5.0 V at slow_cold with the 0.4 pF version.

hold_n comes from an inverter on pac_ls's divider rail, so M_H stays off with VIN down.
