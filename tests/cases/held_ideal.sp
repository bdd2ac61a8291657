* an ideal receiver for the held bench's control block (benches/held.sp), no kit
* Trip point at the pins: 2.33 mV + 20 uV/K (temp - 27) + 1 mV/V (VDDL - 1.2 V) - 0.6 mV x code,
* decided at each rising clock edge and shown on DEC 200 ps later until the next. The stand-in
* for the trim logic holds code 0 on T, then, some 20 ns after go, fuses code 4 (T2) and
* raises held. Offsets in mV, the low end of 0.05 mV plus half a step: raw 2.325, trimmed at
* 27 C -0.075, -40 C -1.525, 105 C 1.625, raw again 2.325.
.param vdd=1.2 vddh=3.3 vcm=1.2
.param tbit=1.25n
.param held_cosim=1 held_b0=0 held_b1=0 held_b2=0 held_b3=0 held_b4=0
.param tc=20u held_delay=10n

vvddl vddl 0 {vdd}
vlevel vlevel 0 0
bsrcp srcp 0 v = {vcm} + v(vlevel)
bsrcn srcn 0 v = {vcm} - v(vlevel)
rsrcp srcp padp 50
rsrcn srcn padn 50
rterm padp padn 100
vclk clk 0 pulse(0 {vdd} 2n 50p 50p {tbit/2-50p} {tbit})

bcmp cmp 0 v = {vdd}*((v(padp) - v(padn)) > (2.33m + {tc}*(temper - 27) + 1m*(v(vddl) - 1.2)
+ - 0.6m*(-16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/{vdd}))
acmp [cmp clk] [dcmp dclk] ideal_in
.model ideal_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aff dcmp dclk NULL NULL dq NULL ideal_ff
.model ideal_ff d_dff(clk_delay=150p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
adec [dq] [dec] ideal_out
.model ideal_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.if (held_cosim == 1)
vgo go 0 0
rgo go gd 1k
cgo gd 0 {held_delay/2.3k}
bheld held 0 v = {vdd}*(v(gd) > 0.9*{vdd})
binvalid invalid 0 v = 0
vt0 t0 0 0
vt1 t1 0 0
bt2 t2 0 v = v(held)
vt3 t3 0 0
vt4 t4 0 0
.else
vt0 t0 0 {vdd*held_b0}
vt1 t1 0 {vdd*held_b1}
vt2 t2 0 {vdd*held_b2}
vt3 t3 0 {vdd*held_b3}
vt4 t4 0 {vdd*held_b4}
.endif

*@control held.sp
.end
