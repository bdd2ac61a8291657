* a trim bench record with known results, for the figures of benches/trim_figures.inc
* Phase k steps at k*10 ns; the pin differential before each step is the offset of phase k.
.param sat1=0 inv3=0 sat4=0 inv5=0
vvddl vddl 0 1.2
* pins: +2.00 +3.60 (0) +0.40 -1.50 +2.50 mV
vpadp padp 0 pwl(0 1.2 8n 1.2 8.1n 1.2020 18n 1.2020 18.1n 1.2036 28n 1.2036 28.1n 1.2
+ 38n 1.2 38.1n 1.2004 48n 1.2004 48.1n 1.1985 58n 1.1985 58.1n 1.2025)
vpadn padn 0 1.2
* phase: one step every 10 ns, 50 ps each
vphase phase 0 pwl(0 0 10n 0 10.05n 1 20n 1 20.05n 2 30n 2 30.05n 3 40n 3 40.05n 4 50n 4 50.05n 5 60n 5 60.05n 6)
* flags: saturated at phase 1 or 4, invalid at phase 3 or 5
bsat sat 0 v = 1.2*({sat1}*(time > 5n)*(time < 15n) + {sat4}*(time > 35n)*(time < 45n))
binv invalid 0 v = 1.2*({inv3}*(time > 25n)*(time < 35n) + {inv5}*(time > 45n)*(time < 55n))
* code -3 at phase 3: T4 T3 T2 = 1, T1 = 0, T0 = 1
vt0 t0 0 1.2
vt1 t1 0 0
vt2 t2 0 1.2
vt3 t3 0 1.2
vt4 t4 0 1.2
.control
tran 10p 70n
.include ../../benches/trim_figures.inc
.endc
.end
