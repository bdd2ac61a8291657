* trim: one mismatch sample: raw offset, trim search, trimmed offset and its common-mode shift
* The trim logic and the bench's offset instrument run in Icarus through d_cosim. Offsets are
* the pin differential at which the decisions turn from 0 to 1, found by bisection on a held
* input to 0.05 mV; each reading is the low end of its bracket, so half a step is added.

.include ../circuits/akara_slicer.sp
.include cosim_trim.inc
.param vdd=1.2 vddh=3.3
.param tbit=1.25n

* supplies and bias
vvddh vddh 0 {vddh}
vvddl vddl 0 {vdd}
ibias vddh ibias 20u

* input from the instrument through two 50 ohm sources: +-VLEVEL between the pins
bsrcp srcp 0 v = v(vcmsel) + v(vlevel)
bsrcn srcn 0 v = v(vcmsel) - v(vlevel)
rsrcp srcp padp 50
rsrcn srcn padn 50

* clock: 50 ohm source, 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p {tbit/2-50p} {tbit})
rclk clksrc clk 50

* flop reset for the first 4 ns
vrst rst_n 0 pwl(0 0 4n 0 4.1n {vdd})

xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer
cdec dec 0 10f
cdout dout 0 10f

.options method=gear reltol=1e-3
* reltol 1e-3 takes 40 % less time than 1e-4 and moves the offsets by at most two steps of the
* 0.05 mV grid, as much as a tenfold tighter abstol does (two samples at slow_cold and at fast_hot, one at tt);
* the run stops once phase 6 is out, near 0.41 us, and at 800 ns at most
.tran 10p 800n 0 25p

.control
* the bridges would cut trtol to 1, and the run to a seventh of its pace; the analog parts keep
* the default, and the digital events still set breakpoints
set xtrtol=7
save v(vddl) v(padp) v(padn) v(phase) v(sat) v(invalid) v(t0) v(t1) v(t2) v(t3) v(t4) v(clk) v(dec) v(dout) v(vlevel) v(vcmsel) v(srch)
stop when v(phase) > 5.9
run
.include trim_figures.inc
.endc
.end
