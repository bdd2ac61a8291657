* loop gain through a Tian probe, and its phase margin
* The deck places  vprobe probe_load probe_drive dc 0 ac {probe_v}  and  iprobe 0 probe_load dc 0 ac {probe_i}
* in the loop, with .param probe_v=1 probe_i=0. Run 1 injects voltage, run 2 current;
* T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(driver)/v(load) and Ti = i(vprobe)/i(load).
* T is positive at low frequency for negative feedback; pm_deg = 180 + phase of T where |T| = 1.

.control
ac dec 40 1k 20g
let loop_vdriver = v(probe_drive)
let loop_vload = v(probe_load)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1k 20g
let loop_ix = i(vprobe)
let loop_tv = -ac1.loop_vdriver/ac1.loop_vload
let loop_ti = loop_ix/(1 - loop_ix)
let loop_t = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
let loop_mag = mag(loop_t)
let loop_phase = 180/pi*cph(loop_t)
let loop_dc_gain = loop_mag[0]
* every crossing of |T| = 1, falling or rising, interpolated as meas does; the margin is the
* smallest of them, and unity_hz is where it is
let loop_last = length(loop_mag) - 1
let loop_freq = real(frequency)
let loop_count = 0
let pm_deg = 1e6
let unity_hz = 0
let loop_k = 1
while loop_k le loop_last
  let loop_below = loop_mag[loop_k - 1] - 1
  let loop_above = loop_mag[loop_k] - 1
  if loop_below*loop_above lt 0
    let loop_share = loop_below/(loop_below - loop_above)
    let loop_pm = 180 + loop_phase[loop_k - 1] + loop_share*(loop_phase[loop_k] - loop_phase[loop_k - 1])
    let loop_count = loop_count + 1
    if loop_pm lt pm_deg
      let pm_deg = loop_pm
      let unity_hz = loop_freq[loop_k - 1] + loop_share*(loop_freq[loop_k] - loop_freq[loop_k - 1])
    end
  end
  let loop_k = loop_k + 1
end
print loop_dc_gain loop_count
* a loop that is positive at low frequency, or never reaches 1, has no margin to speak of
if real(loop_t[0]) gt 0 and loop_count gt 0
  print unity_hz pm_deg
else
  echo "unity_hz = failed"
  echo "pm_deg = failed"
end
.endc
