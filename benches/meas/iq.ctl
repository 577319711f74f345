*------------------------------------------------------------------------------
* iq.ctl   enabled quiescent current, larger of two windows
*------------------------------------------------------------------------------
* The bench sets iq_from1, iq_to1 (VFLK static high) and iq_from2, iq_to2
* (VFLK static low), and names its supply sources vvin, vvadd and vvgh.
.control
let iq_total = -(i(vvin) + i(vvadd) + i(vvgh))
meas tran iq_w1 avg iq_total from=$&iq_from1 to=$&iq_to1
meas tran iq_w2 avg iq_total from=$&iq_from2 to=$&iq_to2
let iq_ua = 1e6*(iq_w1 + iq_w2 + abs(iq_w1 - iq_w2))/2
echo "iq_ua = $&iq_ua"
.endc
