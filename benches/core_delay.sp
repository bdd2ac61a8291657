* core_delay: slicer_core alone, CLK to OUTP or OUTN at 20 mV across the latch inputs
* Each polarity is held two clock periods before the one measured; 800 MHz clock.

.include ../circuits/srbuf.sp
.param vdd=1.2 vcm=0.77 vid=20m
.param tper=1.25n tstart=1n

* supply
vvddl vddl 0 {vdd}

* latch inputs: the level shifter's follower as a source impedance. 1/gm of xfp in lshift is
* 394 ohm at tt (op of build/layout/lshift_op.sp: 324 uA; gm + gmb + gds of both is 319 ohm);
* the higher one is kept. 20 fF: lshift's 8 fF wire, the follower's source junction (3.9 fF)
* and the sink's drain (8.0 fF) at tt; the follower's gate-source capacitance is bootstrapped.
* vcm: VREF, the latch common mode that the loop holds (0.766 V at tt)
vdata data 0 pwl(0 1 {tstart+tper+0.95n} 1 {tstart+tper+1n} -1 {tstart+3*tper+0.95n} -1
+ {tstart+3*tper+1n} 1)
bsrcp srcp 0 v = {vcm} + {vid/2}*v(data)
bsrcn srcn 0 v = {vcm} - {vid/2}*v(data)
rfp srcp inp 394
rfn srcn inn 394
cfp inp 0 20f
cfn inn 0 20f

* clock: 50 ohm source, 50 ps edges, first rise at tstart + 0.3 ns
vclk clksrc 0 pulse(0 {vdd} {tstart+0.3n} 50p 50p {tper/2-50p} {tper})
rclk clksrc clk 50

* BTRIM: pa_bias's output at tt into a unit diode, as in pa_bias: 1.10 uA was measured with a
* 0.45 um mirror output, which is now 0.9 um, so twice that
ibt vddl btrim 2.2u
xbd btrim btrim 0 0 sg13_lv_nmos w=0.4u l=3u ng=1

* code 0, no search
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vsrch srch 0 0

xdut inp inn clk t0 t1 t2 t3 t4 srch btrim outp outn vddl 0 slicer_core
* the outputs drive srbuf's gates, as in the receiver
xsr outp outn dec vddl 0 srbuf
cdec dec 0 10f

* OUTN at the third rise (first after two positive periods), OUTP at the fifth
.tran 2p {tstart+0.3n+5*tper}
.meas tran tcq_outn trig v(clk) val={vdd/2} td={tstart+0.3n+2*tper-0.1n} rise=1
+ targ v(outn) val={vdd/2} td={tstart+0.3n+2*tper-0.1n} rise=1
.meas tran tcq_outp trig v(clk) val={vdd/2} td={tstart+0.3n+4*tper-0.1n} rise=1
+ targ v(outp) val={vdd/2} td={tstart+0.3n+4*tper-0.1n} rise=1
.meas tran tcq_ps param='1e12*max(tcq_outp, tcq_outn)'
.meas tran tcq_outp_ps param='1e12*tcq_outp'
.meas tran tcq_outn_ps param='1e12*tcq_outn'

.save v(clk) v(outp) v(outn)
.end
