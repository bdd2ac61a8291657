* figures of the held bench from its record, the variables held_*: each reading's pin
* differential in V (_p, the low end of its 0.05 mV bracket, so half a step is added) and flag
* (_f, 0 when good), the search's flag and the fused code's bits. A figure whose inputs are
* missing, flagged or garbled (a flag or bit other than 0 or 1, a reading beyond 0.1 V) prints
* as failed.
let half = 0.025

* readings: raw at the start (raw), at the fused code at 27 C (27), -40 C (cold), 105 C (hot),
* raw at the end (rep)
let ok_raw = 0
if $?held_raw_p
  if $?held_raw_f
    let p_raw = $held_raw_p
    let ok_raw = ($held_raw_f eq 0)*(abs(p_raw) le 0.1)
  end
end
let ok_27 = 0
if $?held_27_p
  if $?held_27_f
    let p_27 = $held_27_p
    let ok_27 = ($held_27_f eq 0)*(abs(p_27) le 0.1)
  end
end
let ok_cold = 0
if $?held_cold_p
  if $?held_cold_f
    let p_cold = $held_cold_p
    let ok_cold = ($held_cold_f eq 0)*(abs(p_cold) le 0.1)
  end
end
let ok_hot = 0
if $?held_hot_p
  if $?held_hot_f
    let p_hot = $held_hot_p
    let ok_hot = ($held_hot_f eq 0)*(abs(p_hot) le 0.1)
  end
end
let ok_rep = 0
if $?held_rep_p
  if $?held_rep_f
    let p_rep = $held_rep_p
    let ok_rep = ($held_rep_f eq 0)*(abs(p_rep) le 0.1)
  end
end

* the fused code: the search good and every bit 0 or 1
let seen = $?held_search_f + $?held_b0 + $?held_b1 + $?held_b2 + $?held_b3 + $?held_b4
let ok_code = 0
if seen eq 6
  let bits_ok = (($held_b0 eq 0) + ($held_b0 eq 1))*(($held_b1 eq 0) + ($held_b1 eq 1))
  let bits_ok = bits_ok*(($held_b2 eq 0) + ($held_b2 eq 1))*(($held_b3 eq 0) + ($held_b3 eq 1))
  let bits_ok = bits_ok*(($held_b4 eq 0) + ($held_b4 eq 1))
  let ok_code = bits_ok*($held_search_f eq 0)
  let code = -16*$held_b4 + 8*$held_b3 + 4*$held_b2 + 2*$held_b1 + $held_b0
end
let ok_27 = ok_27*ok_code
let ok_cold = ok_cold*ok_code
let ok_hot = ok_hot*ok_code

if ok_raw gt 0
  let offset_raw_mv = 1e3*p_raw + half
  print offset_raw_mv
else
  echo "offset_raw_mv = failed"
end
if ok_code gt 0
  print code
else
  echo "code = failed"
end
if ok_27 gt 0
  let offset_27_mv = 1e3*p_27 + half
  print offset_27_mv
else
  echo "offset_27_mv = failed"
end
if ok_cold gt 0
  let offset_cold_mv = 1e3*p_cold + half
  print offset_cold_mv
else
  echo "offset_cold_mv = failed"
end
if ok_hot gt 0
  let offset_hot_mv = 1e3*p_hot + half
  print offset_hot_mv
else
  echo "offset_hot_mv = failed"
end
* the worse end by magnitude, with its sign
if ok_cold*ok_hot gt 0
  let offset_held_mv = offset_cold_mv
  if abs(offset_hot_mv) gt abs(offset_cold_mv)
    let offset_held_mv = offset_hot_mv
  end
  print offset_held_mv
else
  echo "offset_held_mv = failed"
end
* the same draw: both raw readings by the same procedure
if ok_raw*ok_rep gt 0
  let raw_repeat_mv = 1e3*(p_rep - p_raw)
  print raw_repeat_mv
else
  echo "raw_repeat_mv = failed"
end
