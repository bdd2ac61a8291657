* front_delay: pins to latch inputs, the zero crossing of a +-20 mV step at each, 800 MHz; the
* delay bench's stimulus, for the datasheet's clock placement

.include ../circuits/akara_slicer.sp
.param vdd=1.2 vddh=3.3 vcm=1.2 vid=20m
.param tbit=1.25n tstart=5n tfront=470p

* supplies and bias
vvddh vddh 0 {vddh}
vvddl vddl 0 {vdd}
ibias vddh ibias 20u

* data: 0 0 0 0 1 1 0 0 1 1 0 0, bit k from tstart + k tbit, 100 ps edges (10 to 90 %)
vdata data 0 pwl(0 -1 {tstart+4*tbit} -1 {tstart+4*tbit+125p} 1 {tstart+6*tbit} 1
+ {tstart+6*tbit+125p} -1 {tstart+8*tbit} -1 {tstart+8*tbit+125p} 1 {tstart+10*tbit} 1
+ {tstart+10*tbit+125p} -1)
bsrcp srcp 0 v = {vcm} + {vid}*v(data)
bsrcn srcn 0 v = {vcm} - {vid}*v(data)
rsrcp srcp padp 50
rsrcn srcn padn 50

* clock: 50 ohm source, 50 ps edges, rising at mid-eye of each bit at the latch inputs
vclk clksrc 0 pulse(0 {vdd} {tstart+tbit/2+tfront-25p} 50p 50p {tbit/2-50p} {tbit})
rclk clksrc clk 50

* trim code 0, no search; flop reset for the first 4 ns
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vsrch srch 0 0
vrst rst_n 0 pwl(0 0 4n 0 4.1n {vdd})

xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer
cdec dec 0 10f
cdout dout 0 10f

* second rise at bit 8, second fall at bit 10: each after two periods of the other level
.options method=gear reltol=1e-4
* steps of at most 10 ps: 0.4 ps from 5 ps at slow_cold, -40 C, in two thirds of the time
.tran 5p {tstart+12*tbit} 0 10p
* differentials for the measures
bpins pins 0 v = v(padp) - v(padn)
blatch latch 0 v = v(xdut.lsp) - v(xdut.lsn)

.meas tran front_rise trig v(pins) val=0 td={tstart+8*tbit} rise=1
+ targ v(latch) val=0 td={tstart+8*tbit} rise=1
.meas tran front_fall trig v(pins) val=0 td={tstart+10*tbit} fall=1
+ targ v(latch) val=0 td={tstart+10*tbit} fall=1
.meas tran front_delay_ps param='1e12*max(front_rise, front_fall)'

.save v(pins) v(latch)
.end
