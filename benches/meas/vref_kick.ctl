*------------------------------------------------------------------------------
* vref_kick.ctl   VREF error after VFLK falling edges
*------------------------------------------------------------------------------
* The bench sets vref_from, the VFLK falling edges before which VREF has been
* quiet for microseconds. The settled value is the last sample before each.
.control
let vk_probe = (v(xdut.vref)[0] + vref_from[0])*0
let vk_points = length(time)
let vk_worst = 0
let k = 0
while k < length(vref_from)
  let vk_index = floor(mean(time lt vref_from[k])*vk_points)
  let vk_settled = v(xdut.vref)[vk_index - 1]
  let vk_window = (time ge vref_from[k]) and (time le vref_from[k] + 100n)
  let vk_err = 100
  if vk_settled gt 0.1
    let vk_err = vecmax(abs(v(xdut.vref) - vk_settled)*vk_window)/vk_settled*100
  else
    let vk_when = vref_from[k]*1e6
    echo "vref: VREF is $&vk_settled V before the edge at $&vk_when us"
  end
  if vk_err gt vk_worst
    let vk_worst = vk_err
  end
  let k = k + 1
end
let vref_err_pct = vk_worst + vk_probe
echo "vref_err_pct = $&vref_err_pct"
.endc
