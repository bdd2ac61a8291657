* dac_step: the trim DAC's step and range at the pins, 1.2 V common mode
* Offsets at codes -16, -1, 0 and 15, and at code 0 with the search half step, by the same
* instrument and bisection as the trim bench.

.include ../circuits/akara_slicer.sp
.include cosim_dac.inc
.param vdd=1.2 vddh=3.3 vcm=1.2
.param tbit=1.25n

* supplies and bias
vvddh vddh 0 {vddh}
vvddl vddl 0 {vdd}
ibias vddh ibias 20u

* input from the instrument through two 50 ohm sources: +-VLEVEL between the pins
bsrcp srcp 0 v = {vcm} + v(vlevel)
bsrcn srcn 0 v = {vcm} - v(vlevel)
rsrcp srcp padp 50
rsrcn srcn padn 50

* clock: 50 ohm source, 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p {tbit/2-50p} {tbit})
rclk clksrc clk 50
vrst rst_n 0 pwl(0 0 4n 0 4.1n {vdd})

xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer
cdec dec 0 10f
cdout dout 0 10f

.options method=gear reltol=1e-4
* the run stops once phase 5 is out, near 0.22 us, and at 380 ns at most
.tran 10p 380n

.control
* the bridges would cut trtol to 1, and the run to a seventh of its pace; the analog parts keep
* the default, and the digital events still set breakpoints
set xtrtol=7
save v(vddl) v(padp) v(padn) v(phase) v(sat) v(invalid)
stop when v(phase) > 4.9
run
let pins = v(padp) - v(padn)
let flags = v(sat) + v(invalid)
meas tran os_m16 find pins when v(phase)=0.5 rise=1
meas tran os_m1 find pins when v(phase)=1.5 rise=1
meas tran os_0 find pins when v(phase)=2.5 rise=1
meas tran os_15 find pins when v(phase)=3.5 rise=1
meas tran os_search find pins when v(phase)=4.5 rise=1
meas tran bad1 find flags when v(phase)=0.5 rise=1
meas tran bad2 find flags when v(phase)=1.5 rise=1
meas tran bad3 find flags when v(phase)=2.5 rise=1
meas tran bad4 find flags when v(phase)=3.5 rise=1
meas tran bad5 find flags when v(phase)=4.5 rise=1
let top = v(vddl)[0]
let any_bad = (bad1 gt top/2) + (bad2 gt top/2) + (bad3 gt top/2) + (bad4 gt top/2) + (bad5 gt top/2)
let step_mv = 1e3*(os_m1 - os_0)
let step_mean_mv = 1e3*(os_m16 - os_15)/31
let range_mv = 1e3*(os_m16 - os_15)/2
let search_shift_steps = (os_search - os_0)/(os_m1 - os_0)
if any_bad gt 0
  echo "step_mv = failed"
else
  print step_mv step_mean_mv range_mv search_shift_steps
end
.endc
.end
