*------------------------------------------------------------------------------
* pm.ctl   phase margin, smaller of two loop gains
*------------------------------------------------------------------------------
* The bench leaves loopgain_a and loopgain_b (complex, phase near 0 at the
* lowest frequency) in the current ac plot, one for each operating point.
.control
let pm_mag_a = mag(loopgain_a)
let pm_ph_a = cph(loopgain_a)*180/pi
let pm_mag_b = mag(loopgain_b)
let pm_ph_b = cph(loopgain_b)*180/pi
meas ac pm_fc_a when pm_mag_a=1 fall=1
meas ac pm_fc_b when pm_mag_b=1 fall=1
meas ac pm_pc_a find pm_ph_a at=$&pm_fc_a
meas ac pm_pc_b find pm_ph_b at=$&pm_fc_b
let pm_a = 180 + pm_pc_a
let pm_b = 180 + pm_pc_b
let pm_dc_ok = (abs(pm_ph_a[0]) lt 20) and (abs(pm_ph_b[0]) lt 20)
if pm_dc_ok
  let pm_deg = (pm_a + pm_b - abs(pm_a - pm_b))/2
  echo "pm_deg = $&pm_deg"
else
  echo "pm.ctl: a loop gain's phase is not near 0 at the lowest frequency"
end
.endc
