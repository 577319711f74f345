*------------------------------------------------------------------------------
* function.ctl   levels, falls and output figures of the function bench
*------------------------------------------------------------------------------
* The bench sets chk_t with chk_level (0 for GND, 1 for VADD, 2 for VGH),
* the times at which VGHM must sit at that level, and fall_from, a time
* before each fall whose slope must lie within 3.75 V/us to 6.25 V/us. VADD
* is held within 30 mV, so an output left floating above it by the DONE
* margin fails. GND and VGH are held within 0.3 V.
.control
* Each probe fails on a missing vector, and then no figure is printed.
let fn_probe_top = v(vghm)[0] + v(vgh)[0] + v(vadd)[0] + v(vin)[0]
let fn_probe_dut = v(xdut.gp)[0] + v(xdut.sink)[0] + v(xdut.hold)[0]
let fn_probe = (fn_probe_top + fn_probe_dut)*0
let fn_bad = 0
let fn_points = length(time)

* levels
let fn_drive = 100
let k = 0
while k < length(chk_t)
  let fn_index = floor(mean(time lt chk_t[k])*fn_points)
  let fn_level = chk_level[k]
  let fn_want = (fn_level eq 1)*v(vadd)[fn_index] + (fn_level eq 2)*v(vgh)[fn_index]
  let fn_seen = v(vghm)[fn_index]
  let fn_window = 0.3 - 0.27*(fn_level eq 1)
  if abs(fn_seen - fn_want) gt fn_window
    let fn_bad = fn_bad + 1
    let fn_when = chk_t[k]*1e6
    echo "function: VGHM is $&fn_seen V at $&fn_when us, not $&fn_want V"
  end
  if fn_level eq 2
    let fn_gate = v(vgh)[fn_index] - v(xdut.gp)[fn_index]
    if fn_gate lt fn_drive
      let fn_drive = fn_gate
    end
  end
  let k = k + 1
end

* falls, from the first samples past the 90% and 10% points
let k = 0
while k < length(fall_from)
  let fn_index = floor(mean(time lt fall_from[k])*fn_points)
  let fn_high = v(vgh)[fn_index]
  let fn_low = v(vadd)[fn_index]
  let fn_v90 = fn_low + 0.9*(fn_high - fn_low)
  let fn_v10 = fn_low + 0.1*(fn_high - fn_low)
  let fn_after = time ge fall_from[k]
  let fn_t90 = vecmin(time + (1 - (fn_after and (v(vghm) lt fn_v90))))
  let fn_t10 = vecmin(time + (1 - (fn_after and (v(vghm) lt fn_v10))))
  if (fn_t10 ge 1) or (fn_t10 le fn_t90)
    let fn_bad = fn_bad + 1
    let fn_when = fall_from[k]*1e6
    echo "function: no full fall after $&fn_when us"
  else
    let fn_slope = 0.8*(fn_high - fn_low)/(fn_t10 - fn_t90)*1e-6
    if (fn_slope lt 3.75) or (fn_slope gt 6.25)
      let fn_bad = fn_bad + 1
      let fn_when = fall_from[k]*1e6
      echo "function: fall after $&fn_when us at $&fn_slope V/us"
    end
  end
  let k = k + 1
end

* undershoot below VADD while the sink or the hold switch acts
* Logic levels count only while VIN is up.
let fn_acting = (v(vin) gt 1) and ((v(xdut.sink) gt v(vin)/2) or (v(xdut.hold) gt v(vin)/2))
let fn_under = vecmax((v(vadd) - v(vghm))*fn_acting)
let undershoot_v = (fn_under + abs(fn_under))/2 + fn_probe
let gp_drive_min_v = fn_drive + fn_probe
let ok = (fn_bad eq 0) + fn_probe
echo "ok = $&ok"
echo "gp_drive_min_v = $&gp_drive_min_v"
echo "undershoot_v = $&undershoot_v"
.endc
