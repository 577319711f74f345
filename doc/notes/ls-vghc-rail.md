# pac_ls: VGHC rail that did not follow VGH

## 1 Failure

The first rail was a stack of twelve subthreshold PMOS diodes from VGH to ground with 30 pF from
VGHC to VGH. The stack carried picoamperes, so nothing pulled the capacitor's charge off after a
VGH ramp. At tt VGHC stayed at 8.67 V with VGH at 9.25 V, every cascode on VGHC stayed off, and GP
never left VGH.

## 2 Fix

The rail now has a regulator for the enabled state and a divider for every state. Their parts are
listed below.

| part | devices | role |
|---|---|---|
| replica | ten 20 um PMOS diodes at VGH (xrep) | IBH through them and sixteen 301 um poly segments sets VGH - 4.8 V at the ibh pin, plus one replica Vsg |
| source | one 20 um unit (xsource) | mirrors IBH/10 into VGHC |
| follower | one 20 um unit (xfollow), gate on the ibh pin | sinks VGHC to ground at the replica's current density, so its Vsg cancels the replica's |
| guard | PMOS cascode (xguard), gate at VGHC/3 | keeps the follower under 8 V gate to drain in shutdown, when its gate rises to VGH |
| divider | six diodes of eight 0.42 um by 20 um PMOS | holds VGHC at VGH/2 with IBH off, gives the logic rail at 2/3 VGHC |
| decoupling | 14.8 pF to VGH and 14.8 pF to ground | a VGH ramp moves VGHC by half its step |

With the split decoupling, VGHC sits at 0.501 of VGH halfway up a 10 us ramp with VIN at 0, and
4.04 V to 5.05 V below VGH once the ramp ends. Enabled, VGH - VGHC is 4.73 V to 4.87 V over the
five corners and settles within 50 mV 19 us to 31 us after IBH starts. pac_ls draws 16 nA to 40 nA
from VGH in shutdown.
