* figures of the trim bench from its record: the pin differential at each phase step,
* the flags and the trim code; a flagged result prints as failed
let pins = v(padp) - v(padn)
let flags = v(sat) + v(invalid)
meas tran os1 find pins when v(phase)=0.5 rise=1
meas tran os2 find pins when v(phase)=1.5 rise=1
meas tran os4 find pins when v(phase)=3.5 rise=1
meas tran os5 find pins when v(phase)=4.5 rise=1
meas tran os6 find pins when v(phase)=5.5 rise=1
meas tran flag1 find flags when v(phase)=0.5 rise=1
meas tran flag2 find flags when v(phase)=1.5 rise=1
meas tran inv3 find v(invalid) when v(phase)=2.5 rise=1
meas tran flag4 find flags when v(phase)=3.5 rise=1
meas tran flag5 find flags when v(phase)=4.5 rise=1
meas tran flag6 find flags when v(phase)=5.5 rise=1
meas tran code0 find v(t0) when v(phase)=2.5 rise=1
meas tran code1 find v(t1) when v(phase)=2.5 rise=1
meas tran code2 find v(t2) when v(phase)=2.5 rise=1
meas tran code3 find v(t3) when v(phase)=2.5 rise=1
meas tran code4 find v(t4) when v(phase)=2.5 rise=1
let half = 0.025
let offset_raw_mv = 1e3*(os1 + os2)/2 + half
let offset_mv = 1e3*os4 + half
let shifts = vector(3)
let shifts[0] = os5
let shifts[1] = os4
let shifts[2] = os6
let cm_shift_mv = 1e3*(vecmax(shifts) - vecmin(shifts))
let top = v(vddl)[0]
let code = -16*(code4 gt top/2) + 8*(code3 gt top/2) + 4*(code2 gt top/2) + 2*(code1 gt top/2) + (code0 gt top/2)
let offset_02_mv = 1e3*os5 + half
let offset_22_mv = 1e3*os6 + half
let raw_bad = (flag1 gt top/2) + (flag2 gt top/2)
let trim_bad = (inv3 gt top/2) + (flag4 gt top/2)
let shift_bad = trim_bad + (flag5 gt top/2) + (flag6 gt top/2)
if raw_bad gt 0
  echo "offset_raw_mv = failed"
else
  print offset_raw_mv
end
if trim_bad gt 0
  echo "offset_mv = failed"
  echo "code = failed"
else
  print offset_mv
  print code
end
if shift_bad gt 0
  echo "cm_shift_mv = failed"
else
  print cm_shift_mv offset_02_mv offset_22_mv
end
