* a held bench record with known results, for the figures of benches/held_figures.inc
* Pins in V, the low end of each bracket: raw +2.10 mV, trimmed at 27 C +0.20, -40 C -1.50,
* 105 C +2.00, raw again +2.15; code -3 (T4 T3 T2 = 1, T1 = 0, T0 = 1); no flag.
vvddl vddl 0 1.2
rload vddl 0 1k
.control
set held_raw_p = 2.10e-3
set held_raw_f = 0
set held_search_f = 0
set held_b0 = 1
set held_b1 = 0
set held_b2 = 1
set held_b3 = 1
set held_b4 = 1
set held_27_p = 0.20e-3
set held_27_f = 0
set held_cold_p = -1.50e-3
set held_cold_f = 0
set held_hot_p = 2.00e-3
set held_hot_f = 0
set held_rep_p = 2.15e-3
set held_rep_f = 0
op
.include ../../benches/held_figures.inc
.endc
.end
