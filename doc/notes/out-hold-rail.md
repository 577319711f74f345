# pac_out: hold shifter starved by its own rail

## 1 Failure

pac_out had a divider of its own, six groups of eight long PMOS from VGH to ground, to make the
rail for the hold shifter's input inverter and the gates of its NMOS cascodes. Its lowest tap sat
at 0.44 V at slow_cold instead of VGH/6, so the cascodes never conducted and HOLD did not reach
M_H's gate. In a 40 us run of one VFLK period at slow_cold (schematic), the gate stayed at 0.38 V
and VGHM stayed 0.151 V above VADD for the whole hold. The function bench passed it, because its
VADD level window of 0.3 V was wider than the margin that DONE leaves above VADD.

## 2 Fix

The hold shifter now takes the rail of pac_ls's divider, which holds VGHC in its middle and sits
at 2.37 V in the same run. pac_out's divider and its rail capacitor are removed, and the rail is a
port of both blocks. In the same run VGHM came within 20 mV of VADD 148 ns after HOLD rose and
sat 2 uV above VADD at the end of the hold.

The function bench now holds the VADD level within 30 mV, and the project row hold_settle limits
the time from HOLD rising to VGHM within 20 mV of VADD to 300 ns. A hold that ends outside that
band counts as 1 ms. The function bench at slow_cold gave 144 ns (schematic).

## 3 Settling at fast_hot

With the rail mended, the function bench at fast_hot gave 330 ns from HOLD rising to VGHM within
20 mV of VADD (schematic). VADD is 5 V there, so M_H's body sits 5 V below its source. At 28 um its
on-resistance of about 125 ohm gave the 1 nF load a time constant of 125 ns, from about 0.23 V
above VADD. M_H is now 48 um. The out bench then gave 74 ohm at fast_hot and 38 ohm at slow_cold
with VGH at 10 V (schematic).
