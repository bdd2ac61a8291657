* prbs: 127 PRBS7 bits at 800 Mb/s, +-50 mV at the pins, checked bit by bit on DOUT

.include ../circuits/akara_slicer.sp
.include prbs7_800.inc
.param vdd=1.2 vddh=3.3 vcm=1.2 vid=50m

* supplies and bias
vvddh vddh 0 {vddh}
vvddl vddl 0 {vdd}
ibias vddh ibias 20u

* data: two 50 ohm sources, +-vid between the pins once the 100 ohm termination loads them
bsrcp srcp 0 v = {vcm} + {vid}*v(prbs_data)
bsrcn srcn 0 v = {vcm} - {vid}*v(prbs_data)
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

* loads: the DEC port and the DOUT pin's next gate
cdec dec 0 10f
cdout dout 0 10f

.options method=gear reltol=1e-3
* reltol 1e-3 takes about half the time of 1e-4; slow_cold at 0.2 V gave the same bits and
* 6.40 against 6.40 mW
.csparam tstop={tstop}
.csparam tfrom={tstart+8*tbit}
.csparam tto={tstart+(nbits-4)*tbit}

.control
save v(clk) v(dout) v(clksrc) v(vddh) v(vddl) i(vvddh) i(vvddl)
* steps of at most 25 ps: DOUT at every sampling instant and the power agree with 5 ps
* (to 0.01 of the swing and 0.01 %) at slow_cold, in half the time
tran 5p $&tstop 0 25p
wrdata dout.txt v(clk) v(dout)
let psup = -v(vddh)*i(vvddh) - v(vddl)*i(vvddl) + v(clk)*(v(clksrc)-v(clk))/50
meas tran psup_avg avg psup from=$&tfrom to=$&tto
let power_mw = 1e3*psup_avg
print power_mw
.endc
.end
