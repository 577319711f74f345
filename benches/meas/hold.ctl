*------------------------------------------------------------------------------
* hold.ctl   VGHM settling on VADD after each HOLD rise
*------------------------------------------------------------------------------
.control
let hs_probe = (v(vghm)[0] + v(vadd)[0] + v(vin)[0] + v(xdut.hold)[0])*0
let hs_on = (v(vin) gt 1) and (v(xdut.hold) gt v(vin)/2)
let hs_off = 1 - hs_on
let hs_band = abs(v(vghm) - v(vadd)) lt 0.02
let hs_worst = 0
let hs_holds = 0
let hs_from = 0
let hs_passes = 0

* one hold a pass, from HOLD rising to its fall
* The pass count bounds the loop when a vector is missing.
while (hs_from lt 1) and (hs_passes lt 100)
  let hs_passes = hs_passes + 1
  let hs_low = vecmin(time + (1 - ((time ge hs_from) and hs_off)))
  let hs_rise = vecmin(time + (1 - ((time ge hs_low) and hs_on)))
  if hs_rise ge 1
    break
  end
  let hs_fall = vecmin(time + (1 - ((time ge hs_rise) and hs_off)))
  let hs_during = (time ge hs_rise) and (time lt hs_fall)
  let hs_out = vecmax(time*(hs_during and (1 - hs_band)))
  let hs_in = vecmax(time*(hs_during and hs_band))

  * A hold that ends outside the band never settled and counts as 1 ms.
  let hs_ns = 1e6
  if hs_in gt hs_out
    let hs_ns = (hs_out - hs_rise)*1e9
    if hs_ns lt 0
      let hs_ns = 0
    end
  else
    let hs_when = hs_rise*1e6
    echo "hold: VGHM not within 20 mV of VADD at the end of the hold from $&hs_when us"
  end
  if hs_ns gt hs_worst
    let hs_worst = hs_ns
  end
  let hs_holds = hs_holds + 1
  let hs_from = hs_fall
end

if hs_holds gt 0
  let hold_settle_ns = hs_worst + hs_probe
  echo "hold_settle_ns = $&hold_settle_ns"
else
  echo "hold: no HOLD rise while VIN is up"
end
.endc
