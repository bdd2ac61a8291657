* comparator: modified double-tail latch, sg13_lv, VDDL
* as/ad/ps/pd are left to the kit, which computes them from w and ng
.subckt comparator INP INN CLK FN FP OUTP OUTN VDDL VSS
* first stage
xtail tail CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8      $ scaled with the pair: the same drop, twice the current
xin1 d1 INP tail VSS sg13_lv_nmos w=6u l=0.5u ng=4         $ 6 um: t_cq 389 ps, not 483, with 17 fF on FN/FP; W.L = 3 um2, 3.2 mV pair sigma
xin2 d2 INN tail VSS sg13_lv_nmos w=6u l=0.5u ng=4         $ L 0.5u: Vth 0.1 V below minimum L
* series switches, gates crossed: the falling side cuts the other branch
xsw1 FN FP d1 VSS sg13_lv_nmos w=4u l=0.13u ng=4          $ without them the first stage stalls; scaled with the pair
xsw2 FP FN d2 VSS sg13_lv_nmos w=4u l=0.13u ng=4
* reset
* FN/FP, and the pair's drains, back to VDDL within a 400 ps low phase at ss, 1.08 V, 105 C
* and 17 fF of wire: the last winner must not start lower. With 1 um alone FN was 83 mV low.
xpre1 FN CLK VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=3      $ about 1.6 kohm at ss, 105 C
xpre2 FP CLK VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=3
xeq FN CLK FP VDDL sg13_lv_pmos w=1u l=0.13u ng=1          $ FN-FP equaliser
* d1/d2 precharged too: else they charge from FN/FP through the series switches all through
* reset (2 mV low at the edge), and keep the last decision as 15 mV between them
xpd1 d1 CLK VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1      $ small: d1 holds a few fF, and its drain adds to no FN load
xpd2 d2 CLK VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
* control pair: faster falling node pulls the other back up
xctl1 FN FP VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1       $ as the precharge: regenerates, little kickback
xctl2 FP FN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
* intermediate stage, holds outputs low in reset
xmid1 OUTP FN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3       $ strong: FN must fall further, more first-stage gain and speed
xmid2 OUTN FP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
* output latch
* three times the first cut: a weak decision must still resolve within the high phase; at
* twice, inputs within 0.2 mV of the trip point at the pins left OUTP/OUTN short of the rails
xln1 OUTP OUTN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3      $ drives srbuf's input inverter
xln2 OUTN OUTP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
xlp1 OUTP OUTN ltail VDDL sg13_lv_pmos w=6u l=0.13u ng=6   $ twice the NMOS for equal edges
xlp2 OUTN OUTP ltail VDDL sg13_lv_pmos w=6u l=0.13u ng=6
xltail ltail CLKB VDDL VDDL sg13_lv_pmos w=12u l=0.13u ng=12 $ both latch PMOS with little drop
* local clock inverter
xckn CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       $ fast fall: the latch tail turns on early
xckp CLKB CLK VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1  $ slow rise: ltail overshoot 25 mV, not 100
.ends comparator
