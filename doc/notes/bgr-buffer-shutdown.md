# pac_bgr: VREF buffer draws current in shutdown

## 1 Failure

The shutdown bench read 66 uA at fast_hot, against the 1 uA limit, all of it from VIN into
pac_bgr. With Enable low the VREF buffer lifted its output gate n2 to VIN to hold the port at GND.
n2 then fed the input pair backwards, through the pair's tail into the load diode, whose mirror
pulled n2 down again against the pull-up.

## 2 Fix

In shutdown n2 and the port are both held at GND by NMOS switches on the inverted enable. The
shutdown bench then read 0.117 uA at fast_hot (signoff sim, schematic).
