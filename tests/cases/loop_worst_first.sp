* known loop with three unity crossings, the worst margin at the first: a dominant pole and a
* pole-zero lag network (pole 20 MHz, zero 60 MHz), plus a band-pass path (200 MHz, Q 1, gain 1.5) that lifts
* the gain above 1 again. T(s) = 50 (1 + s/2pi 60M) / ((1 + s/2pi 2.122M)(1 + s/2pi 20M)) + 1.5 BP(s):
* falls through 1 at 42.4 MHz (58.8 deg), rises at 138.6 MHz (206.9), falls at 364.4 MHz (124.2)
.param probe_v=1 probe_i=0
g1 probe_drive 0 b1 0 1m
g2 probe_drive 0 b2 0 30u
r1 probe_drive 0 100k
r2 probe_load 0 100k
* dominant pole, through an ideal buffer
e1 a 0 probe_load 0 1
ra a a1 1k
ca a1 0 75p
* the pole-zero lag network through an ideal buffer
e2 a2 0 a1 0 1
rl1 a2 b1 5305.165
rl2 b1 m 2652.582
cl m 0 1p
* band-pass from the load
rb a b2 795.7747
lb b2 0 633.2574n
cb b2 0 1p
vprobe probe_load probe_drive dc 0 ac {probe_v}
iprobe 0 probe_load dc 0 ac {probe_i}
.include ../../benches/loop_gain.inc
.end
