* hyst: slow ramp of the pin differential up and then down at 1.2 V common mode, 800 MHz clock

.include ../circuits/akara_slicer.sp
.param vdd=1.2 vddh=3.3 vcm=1.2
.param tbit=1.25n tstart=5n tfront=470p
.param vlow=-0.4m vhigh=1.2m nramp=40

* supplies and bias
vvddh vddh 0 {vddh}
vvddl vddl 0 {vdd}
ibias vddh ibias 20u

* ramp: 4 clocks at vlow, nramp clocks up to vhigh, 4 clocks there, nramp clocks down
* (0.04 mV a clock, a fifth of the limit); the sources are twice the pin level, since the
* termination halves it
vramp ramp 0 pwl(0 {vlow} {tstart+4*tbit} {vlow} {tstart+(4+nramp)*tbit} {vhigh}
+ {tstart+(8+nramp)*tbit} {vhigh} {tstart+(8+2*nramp)*tbit} {vlow})
bsrcp srcp 0 v = {vcm} + v(ramp)
bsrcn srcn 0 v = {vcm} - v(ramp)
rsrcp srcp padp 50
rsrcn srcn padn 50

* clock: 50 ohm source, 50 ps edges, the same phase as the data benches
vclk clksrc 0 pulse(0 {vdd} {tstart+tbit/2+tfront-25p} 50p 50p {tbit/2-50p} {tbit})
rclk clksrc clk 50

* trim code 0 with the search half step, which puts the trip point within a third of a step of
* zero at every corner; the drawn comparator's own offset adds 0.4 to 0.6 mV at the pins, so the
* ramp runs from -0.4 to +1.2 mV; flop reset for the first 4 ns
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vsrch srch 0 {vdd}
vrst rst_n 0 pwl(0 0 4n 0 4.1n {vdd})

xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer
cdec dec 0 10f
cdout dout 0 10f

.options method=gear reltol=1e-4
.csparam tstop={tstart+(9+2*nramp)*tbit}
.csparam tfirst={tstart+tbit/2+tfront}
.csparam tbit={tbit}
.csparam tfront={tfront}
.csparam nclk={8+2*nramp}
.csparam nramp={nramp}
.csparam vhalf={vdd/2}

.control
save v(padp) v(padn) v(dec)
tran 5p $&tstop
let vpins = v(padp) - v(padn)

* decision of clock k: DEC 50 ps before the next edge; its level: the pins one front-end
* delay before the edge, so that the ramp's lag through the front end cancels
let k = 0
let max0 = -1
let min1 = 1
let ones = 0
let flips = 0
let last = 0
let first = 1
let top = 0
repeat $&nclk
  let tedge = tfirst + k*tbit
  let tdec = tedge + tbit - 50p
  let tlvl = tedge - tfront
  meas tran dk find v(dec) at=$&tdec
  meas tran lk find vpins at=$&tlvl
  if dk gt vhalf
    let bit = 1
    let ones = ones + 1
    if lk lt min1
      let min1 = lk
    end
  else
    let bit = 0
    if lk gt max0
      let max0 = lk
    end
  end
  if k gt 0
    if bit ne last
      let flips = flips + 1
    end
  end
  if k eq 0
    let first = bit
  end
  if k eq nramp + 6
    let top = bit
  end
  let last = bit
  let k = k + 1
end

* the ramp must start and end on 0s and reach 1s at its top, or the band is not bounded
if first eq 0 and last eq 0 and top eq 1
  let hysteresis_mv = 1e3*(max0 - min1)
  if hysteresis_mv lt 0
    let hysteresis_mv = 0
  end
  let lowest_one_mv = 1e3*min1
  let highest_zero_mv = 1e3*max0
  print hysteresis_mv lowest_one_mv highest_zero_mv flips ones
else
  echo hyst: the ramp does not bound the trip point
end
.endc
.end
