*------------------------------------------------------------------------------
* shutdown.ctl   supply current with Enable low
*------------------------------------------------------------------------------
* The bench sets sd_from and sd_to, and names its supply sources vvin,
* vvadd and vvgh.
.control
let sd_total = -(i(vvin) + i(vvadd) + i(vvgh))
meas tran sd_avg avg sd_total from=$&sd_from to=$&sd_to
let ishdn_ua = sd_avg*1e6
echo "ishdn_ua = $&ishdn_ua"
.endc
