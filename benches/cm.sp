* cm: latch input common mode with the clock running and zero input

.include ../circuits/akara_slicer.sp
.param vdd=1.2 vddh=3.3 vcm=1.2
.param tbit=1.25n

* supplies and bias
vvddh vddh 0 {vddh}
vvddl vddl 0 {vdd}
ibias vddh ibias 20u

* zero differential input through two 50 ohm sources
vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
rsrcp srcp padp 50
rsrcn srcn padn 50

* clock: 50 ohm source, 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p {tbit/2-50p} {tbit})
rclk clksrc clk 50

* trim code 0, no search, flop out of reset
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

* mean over the last 4 periods, after 20 periods (four time constants of the common-mode loop)
* of kickback settling; reltol 1e-3 and these counts moved the figure by 0.02 mV at most
* (slow_cold and fast_hot, 0.2 and 2.2 V, VDDL 1.08 V, VDDH 3.6 V)
.options method=gear reltol=1e-3
* steps of at most 10 ps: 0.01 mV from 5 ps at slow_cold, in two thirds of the time
.tran 5p {2n+24*tbit} 0 10p
.meas tran vcm_latch_v avg par('(v(xdut.lsp)+v(xdut.lsn))/2') from={2n+20*tbit} to={2n+24*tbit}

.save v(xdut.lsp) v(xdut.lsn)
.end
