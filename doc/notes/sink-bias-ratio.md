# pac_sink: bias mirror ratio

## 1 Failure

The first bias chain mirrored the 0.5 uA from IB out of a 1 um wide PMOS diode into 20 um wide
tail devices. The amplifier tail then carried 2.3 uA at slow_cold instead of 10 uA, and the loop
took 1.5 us to settle after AMP_EN. A DC sweep of the kit's pfet_g5v0d10v5 showed the cause. A
1 um diode mirrored into 20 um gives a ratio of 4.5 to 7 instead of 20, because narrow devices
fall in other model bins and carry the narrow-width threshold shift.

## 2 Fix

Every ratio is now set by width within the 20 um and wider bin, at l=1. The 0.5 uA diode feeds
1.5 uA into an NMOS diode, which sets a 10 uA PMOS diode for the amplifier and comparator tails.
Channels of l=0.5 were tried first and gave 5 times the intended current, because of DIBL at the
mirrors' unequal drain voltages. The tails now carry 12 uA to 15 uA at every corner, and the loop
settles 0.5 us to 0.8 us after AMP_EN.
