* known loop with three unity crossings, the worst margin at the last: a dominant pole, then a
* resonant low-pass. T(s) = 50 / ((1 + s/2pi 2.122 MHz)(1 + s/(4 w0) + s^2/w0^2)), f0 = 300 MHz:
* falls through 1 at 129.1 MHz (83.4 deg), rises at 227.0 MHz (66.7 deg), falls at 325.9 MHz
* (-33.2 deg: the phase is past -180 there)
.param probe_v=1 probe_i=0
g1 probe_drive 0 b 0 1m
r1 probe_drive 0 100k
r2 probe_load 0 100k
* dominant pole, through an ideal buffer
e1 a 0 probe_load 0 1
ra a a1 1k
ca a1 0 75p
* resonant low-pass, Q 4, through an ideal buffer
e2 a2 0 a1 0 1
lr a2 m 281.4477n
rr m b 132.6291
cr b 0 1p
vprobe probe_load probe_drive dc 0 ac {probe_v}
iprobe 0 probe_load dc 0 ac {probe_i}
.include ../../benches/loop_gain.inc
.end
