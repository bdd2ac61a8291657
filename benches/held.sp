* held: one mismatch sample trimmed once at room conditions, its offset held at both temperature ends
* The corner gives process and passives only. Four transients in one run, one mismatch draw:
*  1  27 C, VDDL 1.2 V, VDDH 3.3 V: raw offset at fuse code 0, the trim search at 0 V by the
*     trim logic in Icarus (benches/held_top.sv), then the offset at the fused code
*  2  -40 C, 1.08 V, 3.0 V, the fused code held      3  105 C, 1.32 V, 3.6 V, the same
*  4  27 C, 1.2 V, 3.3 V, fuse code 0: the raw offset once more
* Icarus runs once a process (libvvp cannot be restarted, and d_cosim restarts its model at each
* analysis), so transients 2 to 4 leave the logic out (held_cosim=0) and sources hold the
* fused code on T, as slicer_ctrl does with fuse_valid high (SRCH low). The code passes from
* transient 1 by alterparam; reset keeps the mismatch draw. Offsets: the pin differential at
* which the decisions turn from 0 to 1, by bisection on a held input to 0.05 mV
* (held_read.inc), all at 1.2 V common mode; each reading is the low end of its bracket, so
* the figures add half a step.

.include ../circuits/akara_slicer.sp
.param vdd=1.2 vddh=3.3 vcm=1.2
.param tbit=1.25n
* held_cosim 1: the trim logic drives T and SRCH; 0: sources hold the code held_b4..held_b0
.param held_cosim=1 held_b0=0 held_b1=0 held_b2=0 held_b3=0 held_b4=0

* supplies and bias
vvddh vddh 0 {vddh}
vvddl vddl 0 {vdd}
ibias vddh ibias 20u

* input: the deck's level through two 50 ohm sources, +-VLEVEL between the pins
vlevel vlevel 0 0
bsrcp srcp 0 v = {vcm} + v(vlevel)
bsrcn srcn 0 v = {vcm} - v(vlevel)
rsrcp srcp padp 50
rsrcn srcn padn 50

* clock: 50 ohm source, 50 ps edges; edge k crosses VDDL/2 at 2.025 ns + k*tbit
vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p {tbit/2-50p} {tbit})
rclk clksrc clk 50

* flop reset for the first 4 ns
vrst rst_n 0 pwl(0 0 4n 0 4.1n {vdd})

xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer
cdec dec 0 10f
cdout dout 0 10f

.if (held_cosim == 1)
* d_in clk dout go; d_out trim_code[4:0] search held invalid
* delay: d_cosim's own output delay, 1 ns by default
vgo go 0 0
aheld [held_clk held_dout held_go]
+ [held_t4 held_t3 held_t2 held_t1 held_t0 held_srch held_fused held_inv] held_logic
.model held_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/bench/held_top.vvp"] delay=10p
* clock and go: one threshold; DOUT: unknown within 10 % of VDDL/2
aheld_clock [clk go] [held_clk held_go] held_clock_in
.model held_clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aheld_dout [dout] [held_dout] held_decision_in
.model held_decision_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
aheld_out [held_t0 held_t1 held_t2 held_t3 held_t4 held_srch held_fused held_inv]
+ [t0 t1 t2 t3 t4 srch held invalid] held_vddl_out
.model held_vddl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.else
* the fused code, SRCH low
vt0 t0 0 {vdd*held_b0}
vt1 t1 0 {vdd*held_b1}
vt2 t2 0 {vdd*held_b2}
vt3 t3 0 {vdd*held_b3}
vt4 t4 0 {vdd*held_b4}
vsrch srch 0 0
.endif

.options method=gear reltol=1e-3 rshunt=1e12
* reltol 1e-3 as the trim bench; the 1 Tohm shunts give the operating point at -40 C and 1.08 V,
* where the drawn core's dummies (a net of their own) leave the matrix singular

.control
* the bridges would cut trtol to 1 (trim.sp)
set xtrtol=7
* edge k (from 0) crosses VDDL/2 at t_first + k*tbit, as vclk; the level changes and DEC is
* read t_early before an edge
let tbit = 1.25e-9
let t_first = 2.025e-9
let t_early = 100e-12
* first level before edge 19: 4 clocks of reset and 16 of settling, as the trim bench;
* 4 clocks after the code is fused; readings: 11 bits raw (+-51.2 mV), 8 trimmed at 27 C
* (+-6.4 mV), 9 at the ends (+-12.8 mV)
let start_edge = 19
let settle_code = 4

* -- 1: the trim, 27 C, 1.2 V, 3.3 V
alterparam vdd=1.2
alterparam vddh=3.3
alterparam held_cosim=1
reset
option temp=27
save v(vddl) v(dec) v(padp) v(padn) v(held) v(invalid) v(t0) v(t1) v(t2) v(t3) v(t4)
let t_next = t_first + start_edge*tbit - t_early
stop when time > $&t_next
tran 10p 400n 0 25p
let k_edge = start_edge
let alive = 1
* raw offset, fuse code 0
let bits = 11
.include held_read.inc
set held_raw_p = "$&pins_read"
let flag = sat + unknown
set held_raw_f = "$&flag"
* the trim search at 0 V, then the code fused (go and held at VDDL, 1.2 V here)
let search_bad = 1
if alive gt 0
  alter vlevel dc=0
  alter vgo dc=1.2
  delete all
  stop when v(held) > 0.6
  resume
  let n = length(time) - 1
  if v(held)[n] gt 0.6
    let search_bad = 0
    let k_edge = floor((time[n] - t_first)/tbit) + settle_code
    let t_next = t_first + k_edge*tbit - t_early
    delete all
    stop when time > $&t_next
    resume
  else
    let alive = 0
  end
end
* offset at the fused code
let bits = 8
.include held_read.inc
set held_27_p = "$&pins_read"
let flag = sat + unknown
set held_27_f = "$&flag"
* the fused code from T; a bit or the flag away from the rails fails the search
let n = length(time) - 1
let top = v(vddl)[n]
let b0 = v(t0)[n] gt top/2
let b1 = v(t1)[n] gt top/2
let b2 = v(t2)[n] gt top/2
let b3 = v(t3)[n] gt top/2
let b4 = v(t4)[n] gt top/2
let mid = (abs(v(t0)[n] - top/2) lt top/4) + (abs(v(t1)[n] - top/2) lt top/4)
let mid = mid + (abs(v(t2)[n] - top/2) lt top/4) + (abs(v(t3)[n] - top/2) lt top/4)
let mid = mid + (abs(v(t4)[n] - top/2) lt top/4) + (v(invalid)[n] gt top/4)
let search_bad = search_bad + mid + (1 - alive)
set held_search_f = "$&search_bad"
set held_b0 = "$&b0"
set held_b1 = "$&b1"
set held_b2 = "$&b2"
set held_b3 = "$&b3"
set held_b4 = "$&b4"

* -- 2: the code held, -40 C, 1.08 V, 3.0 V
alterparam vdd=1.08
alterparam vddh=3.0
alterparam held_cosim=0
alterparam held_b0=$&b0
alterparam held_b1=$&b1
alterparam held_b2=$&b2
alterparam held_b3=$&b3
alterparam held_b4=$&b4
reset
option temp=-40
delete all
save v(vddl) v(dec) v(padp) v(padn)
let t_next = t_first + start_edge*tbit - t_early
stop when time > $&t_next
tran 10p 100n 0 25p
let k_edge = start_edge
let alive = 1
let bits = 9
.include held_read.inc
set held_cold_p = "$&pins_read"
let flag = sat + unknown
set held_cold_f = "$&flag"

* -- 3: the code held, 105 C, 1.32 V, 3.6 V
alterparam vdd=1.32
alterparam vddh=3.6
reset
option temp=105
delete all
save v(vddl) v(dec) v(padp) v(padn)
let t_next = t_first + start_edge*tbit - t_early
stop when time > $&t_next
tran 10p 100n 0 25p
let k_edge = start_edge
let alive = 1
let bits = 9
.include held_read.inc
set held_hot_p = "$&pins_read"
let flag = sat + unknown
set held_hot_f = "$&flag"

* -- 4: raw offset once more, fuse code 0, 27 C, 1.2 V, 3.3 V, as in 1
alterparam vdd=1.2
alterparam vddh=3.3
alterparam held_b0=0
alterparam held_b1=0
alterparam held_b2=0
alterparam held_b3=0
alterparam held_b4=0
reset
option temp=27
delete all
save v(vddl) v(dec) v(padp) v(padn)
let t_next = t_first + start_edge*tbit - t_early
stop when time > $&t_next
tran 10p 100n 0 25p
let k_edge = start_edge
let alive = 1
let bits = 11
.include held_read.inc
set held_rep_p = "$&pins_read"
let flag = sat + unknown
set held_rep_f = "$&flag"

.include held_figures.inc
.endc
.end
