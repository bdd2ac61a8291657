* a record of the DAC-step bench with known results, for its figures (benches/dac_step.sp)
* Phase k steps at k*10 ns; the pin differential before each step is the offset of phase k:
* codes -16, -1, 0, 15 and 0 with the search half step at +17.0 +1.2 -0.4 -23.0 +0.2 mV.
* Step 1.6 mV, mean step 40/31 mV, range 20 mV, search shift 0.6/1.6 = 0.375 steps.
.param sat3=0 inv5=0
vvddl vddl 0 1.2
vpadp padp 0 pwl(0 1.2170 18n 1.2170 18.1n 1.2012 28n 1.2012 28.1n 1.1996 38n 1.1996 38.1n 1.1770
+ 48n 1.1770 48.1n 1.2002)
vpadn padn 0 1.2
* phase: one step every 10 ns, 50 ps each
vphase phase 0 pwl(0 0 10n 0 10.05n 1 20n 1 20.05n 2 30n 2 30.05n 3 40n 3 40.05n 4 50n 4 50.05n 5)
* flags: saturated at phase 3, invalid at phase 5
bsat sat 0 v = {sat3}*1.2*((time > 25n)*(time < 35n))
binv invalid 0 v = {inv5}*1.2*((time > 45n)*(time < 55n))
.tran 10p 60n
*@control dac_step.sp
.end
