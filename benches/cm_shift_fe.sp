* cm_shift_fe: the front end's input-referred offset over common mode, one mismatch sample
* A fast estimate of the trim bench's cm_shift_mv, for the design review (offset_cm_shift).
* Pins to latch inputs (term, preamp, pa_bias, lshift) with the clock held low. At 0.2, 0.7,
* 1.2, 1.7 and 2.2 V common mode a .dc on the source differential finds the pin differential
* at which LSP-LSN crosses zero (fe, the offset) and the gain pins to latch there (G). The
* comparator and DAC add one latch-referred term C; the search at 1.2 V sets C to
* -fe(1.2) G(1.2), so the trimmed offset is predicted as fe(v) - fe(1.2) G(1.2) / G(v), and
* cm_shift_mv is its max - min as in the trim bench.
* Left out: the comparator's offset change with the latch common mode, the trim step's
* quantisation (up to half a step at 1.2 V, scaled by the same gain ratio), kickback and every
* other clocked term. On one sample (slow_cold sample 7) it gave 5.92 mV against the trim
* bench's 5.82 mV.

.include ../circuits/akara_slicer.sp
.param vdd=1.2 vddh=3.3

* supplies and bias
vvddh vddh 0 {vddh}
vvddl vddl 0 {vdd}
ibias vddh ibias 20u

* common mode and differential, through two 50 ohm sources
vcms cm 0 1.2
vdif dif 0 0
bsrcp srcp 0 v = v(cm) + v(dif)/2
bsrcn srcn 0 v = v(cm) - v(dif)/2
rsrcp srcp padp 50
rsrcn srcn padn 50

* clock held low through its 50 ohm source; code 0
vclk clksrc 0 0
rclk clksrc clk 50
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vsrch srch 0 0
vrst rst_n 0 {vdd}

xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer
cdec dec 0 10f
cdout dout 0 10f

.control
save v(xdut.lsp) v(xdut.lsn) v(padp) v(padn)
let cms = vector(5)
let cms[0] = 0.2
let cms[1] = 0.7
let cms[2] = 1.2
let cms[3] = 1.7
let cms[4] = 2.2
let fe = vector(5)
let g = vector(5)
let k = 0
while k lt 5
  alter vcms dc = cms[k]
* +-40 mV at the sources in 1 mV steps, about +-20 mV at the pins across the termination
  dc vdif -40m 40m 1m
  let vl = v(xdut.lsp) - v(xdut.lsn)
  let pins = v(padp) - v(padn)
  let slope = deriv(vl)/deriv(pins)
* a failed meas keeps the old value: start from one that fails the check below
  let x0 = 1
  meas dc x0 find pins when vl=0 cross=1
  meas dc g0 find slope when vl=0 cross=1
  let fe[k] = x0
  let g[k] = g0
  let k = k + 1
end
* fe: the pin differential at which LSP-LSN crosses zero, the trim bench's sign
let fe_02_mv = 1e3*fe[0]
let fe_07_mv = 1e3*fe[1]
let fe_12_mv = 1e3*fe[2]
let fe_17_mv = 1e3*fe[3]
let fe_22_mv = 1e3*fe[4]
let gain_02 = g[0]
let gain_12 = g[2]
let gain_22 = g[4]
let fe_shift_mv = 1e3*(vecmax(fe) - vecmin(fe))
let trimmed = fe - fe[2]*g[2]/g
let cm_shift_mv = 1e3*(vecmax(trimmed) - vecmin(trimmed))
let trim_02_mv = 1e3*trimmed[0]
let trim_22_mv = 1e3*trimmed[4]
if vecmax(abs(fe)) gt 0.03
  echo "cm_shift_mv = failed"
else
  print fe_02_mv fe_07_mv fe_12_mv fe_17_mv fe_22_mv gain_02 gain_12 gain_22
  print fe_shift_mv cm_shift_mv trim_02_mv trim_22_mv
end
.endc
.end
