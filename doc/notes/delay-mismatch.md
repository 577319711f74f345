# Delay: mismatch of VREF against V'

## 1 Failure

delay_sigma read 3.34% at tt over 30 fixed-seed mismatch samples (delay testbench, schematic)
against the specification's 3%.

## 2 Shares

The delay_parts testbench runs the same sequence as the delay testbench and prints, before the
delay, VREF, the core's VREF node, V', the voltage on R_T and the ramp slope, and the ramp's peak
against VREF. The shares below split the variance of ln(delay) by covariance over the samples of
one run at tt (signoff sim with 30 samples, schematic). The first run printed all parts in 17 of
its 30 samples, because the trip measure then looked for a TRIP edge that some samples did not
save.

| part | first design, 17 samples | pair 72 um2, 30 samples | composite legs, 30 samples |
|---|---|---|---|
| core VREF node against V'       | 80.5% (3.41%) | 73.3% (2.56%) | 40.5% (1.28%) |
| V-to-I offset (R_T's voltage against V') | 13.0% (1.01%) | 9.2% (1.06%) | 33.7% (1.10%) |
| VREF buffer                     | 7.6% (0.74%)  | 5.8% (0.72%)  | 8.5% (0.68%)  |
| K1 mirror, R_T and C_E          | -6.2% (0.99%) | -2.4% (0.97%) | 2.3% (1.14%)  |
| comparator trip                 | -1.9% (0.22%) | -1.9% (0.26%) | 0.0% (0.27%)  |
| delay sigma/mean                | 4.10%         | 3.03%         | 1.66%         |

Each part's own sigma is given in parentheses. The core's VREF node and V' each varied by 5.6%
and 8.5% in the first design, and mostly together. An offset of the core amplifier, or a mismatch
between the A and B legs, adds to the 54 mV of delta-VBE and moves the PTAT current, which V'
follows fully and VREF only in part. A mismatch between the VREF leg and the V' leg moves the
ratio directly.

## 3 Attempts

The attempts are listed below, each on the delay_parts testbench at tt with 30 samples.

| attempt | change | delay sigma/mean |
|---|---|---|
| 1 | core amplifier pair from w=4 l=2 to w=12 l=6 (8 to 72 um2) | 3.03% |
| 2 | VREF and V' leg units as single w=2 l=20 devices | stopped after three samples: VREF fell from 0.59 V to 0.47 V to 0.50 V and V' to 0.42 V to 0.47 V, because the wider device falls in another model bin |
| 3 | attempt 1, with every unit of the A, B, VREF, diode and V' legs built of four w=1 l=10 devices, two in series | 1.66% |

Attempt 3 quadruples the gate area on the mirror gate. The core loop then had 49 degrees of
margin at tt, so the zero resistor was doubled to two 330 um units, which gave 56.4 to 66.3
degrees over the five corners. The larger mirror gate also slowed the start-up at slow_cold, where
VREF overshot to 0.67 V and was still 4.5% high at 20 us. The mirror gate kick was therefore
doubled to eight reference units, which gave 0.69% at 20 us at slow_cold (startup testbench,
schematic).

## 4 Result

With attempt 3, the doubled zero resistor and the eight-unit kick, the delay testbench gives
delay_sigma = 1.66% at tt over 30 samples (1.932 us to 2.063 us) and 1.985 us in the nominal run
(signoff sim, schematic). The largest share left is the core's VREF node against V', followed by
the I_REF1 converter's own offset.
