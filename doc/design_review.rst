Design review
=============

The plan was reviewed before any circuit existed, by reading the requirements and the plan
only (findings R1 to R6), then again by a second reading of the plan (cases 2.1 and 2.2). The
first whole receiver in transistors was reviewed by reading its netlists and waveforms
(findings D1 to D6). The table keeps each failing case, its severity, what the design does
about it, and the test or run that shows the result now.

Figures are from the kit's models. "Schematic" means every block from its SPICE netlist with
estimated wire loads. "Extracted" means slicer_core (comparator and trim DAC) from its drawn
layout, with capacitance extracted by Magic, and the other blocks as schematics. The runs
named here are listed below the table.

.. list-table:: Findings
   :header-rows: 1
   :widths: 4 28 6 26 18 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result now
   * - R1
     - One current switch loses the idle tail at one end, so the load current steps with common mode and the CMC sinks run out of range (cut off at 2.2 V, ss, -40 C, VDDH 3.0; saturated at 0.2 V, ff, 105 C, VDDH 3.6).
     - high
     - Two complementary switches, each adding the idle tail to the other pair's tail through a mirror. The loads' common node is fed by an hv PMOS source from IBIAS beside a 4.1 kohm rppd, so the sinks only absorb what the source and resistor leave (see the design notes); they carry a standing 6 to 36 % of the load current instead of the plan's 30 to 50 %.
     - rows latch_cm and cm_loop_pm at all their points (run S, first cut); ``make review-r1``: DC sweep of vcm 0.2 to 2.2 V at slow_cold (VDDH 3.0) and fast_hot (VDDH 3.6)
     - review-r1: load current 337.6 to 337.9 uA at slow_cold and 464.6 to 464.7 uA at fast_hot over the whole sweep; sinks 21.5 to 58.8 uA and 131 to 167 uA, never cut off; latch CM 0.763 to 0.767 V. Run S: latch_cm 0.690 to 0.846 V (limit 0.6 to 0.9), cm_loop_pm 62.0 deg worst (limit 45) Run C: latch_cm 0.690 to 0.846 V; cm_loop_pm 62.9 deg worst (slow_cold, 0.2 V, VDDL 1.08 V, VDDH 3.6 V).
   * - R2
     - A trim unit copied from IBIAS does not follow the first stage's g_m; the search truncates; the range is short.
     - high
     - BTRIM from a replica of the first stage (input device at VREF on a copy of the tail); every unit always steered, with a twin cell; half-unit search offset (second review, case 1).
     - ``make review-r2`` (dac_step at three corners); rows offset_trimmed at three corners (run S, first cut); benches/logic/logic_tb.sv (the logic bench, row logic_bench): the search against offsets over the whole range and beyond it
     - Step (code -1 to 0) and mean step at the pins: 1.09 / 1.20 mV at slow_cold, 1.50 / 1.58 at tt, 1.67 / 2.18 at fast_hot; range +-18.6, +-24.4 and +-33.7 mV. The budget's 1.2 to 2.0 mV and +-24 mV are missed at slow_cold (range) and fast_hot (mean step); the replica follows the first stage but not the front end's gain, which falls 20 % from slow_cold to fast_hot. offset_trimmed: -0.58 to +1.78 mV over 24 samples (limit +-3) Run C: offset_trimmed -0.45 to +0.42 mV over 24 samples; search_half_step 0.35 to 0.66 of a step. The dac_step bench after the pair was doubled (schematic, before the latch and preamp changes): step 1.46 mV, mean 1.22 mV, range +-19.0 mV at slow_cold; 1.50, 1.45, +-22.4 mV at tt; 1.77, 2.00, +-31.1 mV at fast_hot. The budget's +-24 mV range is still missed at slow_cold and tt. Run D (extracted core, after the latch and replica changes of D1 to D6): 0.31 / 0.37 mV at slow_cold, 1.30 / 0.85 at tt, 1.72 / 1.23 at fast_hot; range +-5.7, +-13.2 and +-19.0 mV; offset_trimmed -0.50 to +0.42 mV. The step no longer tracks the front end over corners (E2). Open.
   * - R3
     - VREF = 0.625 VDDL starves the first stage at slow_cold and VDDL 1.08 V.
     - high
     - VREF = 0.25 VDDL + 20 uA x 23.4 kohm (rppd): the VDDL part falls at slow_cold while the resistor part rises with wcs.
     - rows delay_20mv (temp -40 and 105 at every corner) and latch_cm (VDDL 1.08 V) in run S; ``make review-r3``: .op of the first stage at slow_cold
     - review-r3: input-pair overdrive 0.389 V at VDDL 1.08 V and 0.444 V at 1.32 V (CLK held high, DC); latch CM 0.767 V at slow_cold and 1.08 V. delay_20mv worst 469 ps (limit 500) at ss, 105 C, 0.2 V Run C: delay_20mv 387.7 ps worst (slow_cold, 105 C, 0.2 V), extracted.
   * - R4
     - Terms that act at one end only (fold mirrors, sinks, a g_m bump at the crossover) push sigma of the 0.2-to-2.2 V shift to 3.6 to 3.9 mV.
     - high
     - As planned, and more: the kit draws a 3 nm length mismatch for every device whatever its area, and at L = 0.45 um the hv threshold's roll-off turned it into 2.4 mV of pair offset. The pairs are now 130/0.6 um (NMOS) and 560/0.8 um (PMOS). The g_m bump is not removed (below).
     - rows offset_cm_shift at three corners, 8 samples each (run S, first cut); ``make review-r4``: gain over vcm at tt
     - offset_cm_shift 0.07 to 6.38 mV over 24 samples (limit 10). review-r4: gain pins to latch 5.04 at 0.2 to 0.95 V, 6.97 at 1.2 V, 7.27 at 1.45 to 1.7 V, 6.46 at 2.2 V: a 44 % bump, not flat; the pairs run near gm/Id 9 to 12, not 15 Run C: offset_cm_shift 0.38 to 3.45 mV over 24 samples; see D3.
   * - R5
     - 1.6 mA from VDDH cannot give a gain of 4 and 1 GHz with the followers' output common mode.
     - medium
     - Preamp and bias within 2.2 mA; the load supply source takes the drop that the loads do not need (second review, case 2).
     - row power_tt (run S, first cut); ``make review-r5``: gain and bandwidth at three corners and three common modes
     - power_tt 5.41 to 7.46 mW (limit 12). review-r5: gain 3.81 to 7.41, -3 dB bandwidth 0.38 to 0.75 GHz: the budget's gain of 4 is missed at fast_hot and 0.2 V (3.81), and 0.8 GHz is missed everywhere. 800 Mb/s receives without error at every corner (prbs_800); the 1.25 Gb/s stretch row does not (below) Run C: power_tt 5.64 to 7.70 mW; prbs_1g25 (stretch) without error at every corner. Gain and bandwidth were not rerun with ``make review-r5`` after the preamp change; on a copy of fe_ac (schematic) the fold degeneration moved the lowest -3 dB bandwidth from 0.367 to 0.314 GHz, so the 0.8 GHz budget stays missed.
   * - R6
     - About 130 runs; a trim run as first planned was five prbs runs long.
     - medium
     - One transient a sample, offsets by bisection at three clocks a step, one settle a common mode (about 750 clocks); faults aimed at the short delay bench.
     - the times of one trim and one prbs run at slow_cold; CI's duration, printed at its end
     - With eight runs side by side on eight cores (run S in CI on commit 5f6eba8): one trim run at slow_cold 406 s, one prbs run at slow_cold 125 s. The whole CI run, tests and sign-off with the fault, took 28 min 51 s Run C: 29 min 33 s of wall time and 207 min 52 s of CPU (user and system of every child), over the 150 core-minute budget. The 24 trim runs on the extracted comparator were the bulk. Run D, after the second pass on CI time (design notes), with the model, the logic bench, the flow and four faults: 22 min 18 s of wall time and 130 min 46 s of CPU; run E 20 min 4 s and 124 min 19 s. Closed.
   * - 2.1
     - The bit-by-bit search tests only the levels it can settle on, so it can end a whole step from the trip point (+0.4 step needs code 0, the search gives -1).
     - high
     - A search half step: while SRCH is high a half unit moves from FN to FP, so trial levels fall halfway between final codes.
     - benches/logic/logic_tb.sv (offsets across the range and beyond, each code's edge, the +-0.4 step cases; row logic_bench); the project's row search_half_step (0.25 to 0.75 of a step at every corner, bench dac_step); offset_trimmed (run S, first cut)
     - The Icarus test passes (code 0 found at +0.4 step). In transistors the half step is 0.67, 0.47 and 0.52 of a step at slow_cold, tt and fast_hot. One sample of 24 (slow_cold, sample 7) ended a code off, at +1.78 mV: at its last trial the decisions alternated 0101 (9 ones of 19), the trip point of that trial lying inside the comparator's hysteresis Run C: search_half_step 0.35 to 0.66 of a step; offset_trimmed -0.45 to +0.42 mV, so no sample of 24 ends a code off.
   * - 2.2
     - The loads must drop about 1.6 V, which with 2.2 mA leaves 2.5 kohm loads, a gain near 9 and no room for 0.8 GHz.
     - high
     - Handled differently from the suggested shared resistor alone: an hv PMOS source from IBIAS carries 640 uA into the loads' common node, a 4.1 kohm rppd beside it keeps the common mode resistive, and each load is 2.5 kohm. The gain at 1.2 V is about 7 and the DAC is scaled for it (replica mirror 17.8:1).
     - ``make review-r5``; R1's sweep
     - Bandwidth 0.38 to 0.75 GHz: still short of 0.8 GHz, and the 1.25 Gb/s stretch row misses (41 errors at slow_cold and 0.2 V). Open Run C: prbs_1g25 (stretch) without error at every corner and common mode on the extracted comparator; the bandwidth is as in R5.
   * - D1
     - The comparator's reset does not restore FN/FP and OUTP/OUTN, so each decision starts with a memory of the last one: with 1 um precharge devices and the layout's wire on FN/FP the falling decision after two rising ones at slow_cold, 105 C, 0.2 V was never made.
     - high
     - 3 um precharge devices, an FN-FP equaliser on CLK and precharge of the pair's drains d1/d2; the pair, tail and series switches twice as wide for the layout's 22 fF; the output latch three times the first cut.
     - Before drawing: the delay bench with probes on FN/FP, on the schematic with the drawn layout's wire (22 fF on FN/FP, 6 fF on OUTP/OUTN), at every point of delay_20mv (run P). After drawing: delay_20mv on the extracted comparator (run C); prbs_1g25 (stretch, run C).
     - Failing case, committed comparator of 418e803 with 17 fF on FN/FP and 10 fF on OUTP/OUTN (run K): FN 82.9 mV below VDDL and 65.3 mV below FP at the clock edge, DEC rose 1671 ps after the clock and never fell; the falling edge was missed at four of the six slow_cold points. Run P: FN and FP within 0.22 mV of VDDL and 0.10 mV of each other at every point, OUTP/OUTN within 0.43 mV of VSS, t_cq 362 ps worst (slow_cold, 105 C, 0.2 V) against the 400 ps asked before drawing. Run C: delay_20mv 387.7 ps worst (slow_cold, 105 C, 0.2 V), 169.2 ps best, extracted, against 362 ps on the schematic with estimates (run P); prbs_800 and prbs_1g25 without error at every corner and common mode.
   * - D2
     - The decision depends on history, so the trim search is biased.
     - high
     - D1's fix, and srbuf's inputs on equal inverters: with the pull-down gated straight from OUTN its Miller charge followed DEC, and weak decisions that left OUTP/OUTN between the rails were filled in from history.
     - The hyst bench (a ramp of 0.02 mV a clock up and down over 1.6 mV at 1.2 V common mode; the band where a 0 lies above a 1) and the project row ``hysteresis`` (at most 0.2 mV) at every corner.
     - Failing case (run K, slow_cold): 0.50 mV with 32 changes of decision where 2 are expected. With D1's reset alone, schematic: 0.18 mV at slow_cold and 0.10 mV at fast_hot, alternating there. Now, run C: hysteresis 0.023 mV worst (slow_cold), 0 at tt, extracted.
   * - D3
     - The common-mode shift has too little margin for a large population (rms 2.6 mV of 24 samples against a 2.5 mV sigma budget).
     - medium
     - Fold mirrors degenerated by 300 ohm rppd (VCAS raised 0.25 V to keep them saturated), the PMOS pair at L = 1 um and the NMOS pair at 0.8 um. The remaining shift is the pairs' length mismatch through the threshold's roll-off and the gain bump at 1.2 V.
     - offset_cm_shift at three corners (run C); ``make review-cm`` (cm_shift_fe, .dc estimate, 40 samples a corner); ``make mc`` (trim bench, 40 samples at slow_cold, table below)
     - cm_shift_fe, schematic, seeds 1 to 40: rms 2.18 to 1.70 mV at slow_cold, 1.86 to 1.43 at tt, 1.51 to 1.02 at fast_hot (worst sample 6.5 to 4.5 mV). Fold offset at the pins at 0.2 V 1.54 to 0.76 mV at slow_cold. Run C: offset_cm_shift 0.38 to 3.45 mV over 24 samples (seeds 1 to 8 at three corners), against 6.38 mV on the first cut. ``make mc``: below.
   * - D4
     - No crossing of the specification's ranges had been run.
     - medium
     - The crossings, each block's short benches once, recorded; power-up with either supply first.
     - ``make crossings`` (tables below)
     - See the crossings and power-up tables below, failures included.
   * - D5
     - Tests of the project's own measurements missed whole classes of fault (the PRBS check's latency, an inverted stimulus, ``fall=last`` in the loop measure, the trim flags, the offset probe's time-out; no tests of the DAC-step, delay and noise measures).
     - medium
     - A known-answer case for each, the worst in both orders, negative tests that also check that the deck ran. The loop measure itself was blind to a later crossing and now takes the smallest margin over every crossing.
     - ``make test`` (tests/test_*.py and tests/offset_probe)
     - 52 tests and the Icarus benches pass (make test on the last commit). Each mutation listed was applied by hand to a copy once and made its test fail (not kept as planted faults).
   * - D6
     - Small truths: the pending list, the docs and the main job's output.
     - low
     - The pending list says what exists (the trim search's Icarus bench) and holds no design budgets (their figures are in this table); the review table and notes are in doc/; ``benches/prbs.py check`` prints ``bits_right``; ``make sim`` takes ``JOBS``; make rules regenerate ``circuits/trim_dac.sp`` and the PRBS stimuli.
     - reading the files; the main job's output
     - Done. The README says that the main job runs three common modes and that one run at one corner is not a row's sign-off.
   * - E1
     - Power-up with VDDL first and a 50 ns VDDH ramp: the pa_bias gates lag the ramp (20 uA cannot slew about 1 pF at 72 mV/ns), so the lshift sinks stay off while the followers' gates pass VDDL; the comparator's kickback at each reset edge then lifts LSP/LSN 0.25 to 0.3 V above VDDL, held only by the followers' weak reverse conduction.
     - high
     - A supply condition in the datasheet (VDDH first, or a VDDL-first VDDH ramp of 1 us or more, over which the bias tracks); the bench ramps in 50 ns or 1 us (parameter tramp). No circuit change.
     - the powerup bench (``make crossings``, last step), four corners by two orders by two ramps
     - Cause found. VDDL first, 50 ns: 1.575 V at fast_hot, 1.636 V at ff_cold_high (over 1.6 V). 1 us ramps: 1.031 V at most in either order. Every run starts and decides right (table below).
   * - E2
     - The trim step does not follow the front end over corners: code -1 to 0 gives 0.31 mV at slow_cold, 1.30 mV at tt and 1.72 mV at fast_hot at the pins (mean step 0.37, 0.85, 1.23 mV; range +-5.7, +-13.2, +-19.0 mV), so a code found at one corner does not hold at another. A part trimmed at tt with code +5 would be off by 5 x (0.85 - 0.37) = 2.4 mV at slow_cold from the mean steps alone.
     - high
     - None yet. The rows trim at each corner, as the specification's offset row does, and hold. The likely cause is the DAC's PMOS steering switches, whose drive falls with FN/FP during integration and with the PMOS threshold at -40 C; NMOS steering, or a replica that follows the front end's gain, is the next step.
     - dac_step at three corners (run C); the model's DAC readings (model bench); pending item trim_tracking
     - Open after three attempts (S1 below and the design notes); trim_tracking stays pending. What it costs a part trimmed once: run T gives the step at each process's temperature ends, run H and CI's held rows the held offset (S2).
   * - E3
     - fuse_valid rising during a search: the search runs on, counts decisions made at the fused code, and writes a result that did not come from trimming to code_out with done.
     - low
     - A flop holds fuse_valid from the previous edge and stops the search on an edge that decides no bit (a bit decided on that edge is kept, and a stop on the LSB's edge ends the search with its result); done stays low, code_out keeps its value and the code returns to the last result. The same flop holds back a start, so a start and a stop never share an edge.
     - the logic bench's fuse cases (fuse_valid raised at every edge of a search, held or for one edge), on the RTL (row logic_bench) and on the routed netlist (row logic_gate_level)
     - Closed. Logic bench: 266,650 checks, 185 searches stopped, 0 failures; gate level 262,385 checks, 0 failures, 0 unknowns; flow 0 violations, worst slack 30.7 ps (was 39.4). Before the fix the same cases gave 31,504 failures.
   * - E4
     - The model's raw offset spread is the front end's DC offset over 12 mismatch seeds (1.39, 1.13, 1.64 mV), narrower than the trim bench's transistor figure (2.09, 1.69, 4.15 mV over 8 samples), so the model's trim yield and range in sigmas read optimistic.
     - medium
     - The model bench reads the whole receiver's raw offset on each of its 12 seeds, pins to DEC and clocked, midway between the null thresholds of codes 0 and -1 as the trim bench takes it, at 27 C (1.2 V, 3.3 V), -40 C (1.08 V, 3.0 V) and 105 C (1.32 V, 3.6 V) at the corner's process and passives (option temp after alterparam and reset, which kept the kit's MOS and rppd equal to .temp runs on a mismatch seed), with the DAC's thresholds there too; seed 1 read again, cold then room, in a run of its own checks that the draw is kept. The new row model_held_yield replays the production trim on these seeds: trimmed at 27 C, read at both ends.
     - the model bench at tt, slow_cold and fast_hot and ``make model-replay`` on their fits (run M)
     - Closed for the spread: raw sigma 2.14, 1.55 and 4.49 mV at tt, slow_cold and fast_hot (27 C at ff: 2.75 mV), against the trim bench's 2.09, 1.69 and 4.15 mV over 8 samples; model_trim_yield 100 % at each; model_range_sigmas 5.95, 3.65 and 4.22; seed 1 read again within 22, 31 and 6 uV. About 6.3 CPU-minutes a corner (371 to 383 s, 260 to 272 s of it on the seeds). model_held_yield misses: 99.772, 99.899 and 93.772 %, every loss at 105 C (pending item slicer:spec:model_held_yield).
   * - S1
     - NMOS steering alone leaves the PMOS clock switch in each unit's path, sub-threshold at slow_cold, so the step falls further there.
     - high
     - Cause measured first: each bit's charge into FN/FP up to the decision, over its sink's charge, is 0.36 to 0.47 at tt, 0.21 to 0.25 at slow_cold, 0.44 to 0.57 at ss with bcs passives and 0.45 to 0.64 at fast_hot; at slow_cold the clock and steering PMOS sit at V_SG 0.649 / 0.640 V against thresholds of 0.632 / 0.637 V at the decision. Three NMOS unit paths were simulated (the plan's path with a PMOS dump, an NMOS dump, clocked NMOS steering without a series switch). The third delivers binary charges (0.70 of the sink's) but its node b sits at 0.84 V at fast_hot, above FN/FP at the decision, so the step is not monotonic there. Not adopted; the committed DAC keeps its PMOS path.
     - the dac_charge bench (schematic) at tt, slow_cold, ss_bcs and fast_hot; dac_step at seven points for each attempt (schematic); rows dac_step_mid, dac_step_mean, dac_range
     - Open. The next attempt holds the steering gates' high level so that node b stays near 0.35 V at every corner, and needs slicer_core redrawn.
   * - S2
     - A +-15 % step-tracking budget cannot hold +-3 mV after one trim; the budget is set in millivolts (residual 1.0, tracking 1.2 at 3.3 sigma, own drift 0.8 mV; step change at most 8 % over temperature and supply at each process; step 1.3 to 2.0 mV).
     - high
     - Not met. The step changes far more than 8 % over temperature with either the committed replica or a g_m replica of the first stage (mean step 0.68 / 1.09 / 1.41 mV at tt -40 / 27 / 105 C with the latter): the comparator's sensitivity to a differential charge follows the carrier mobility, not its pair's static g_m. The raw offset drifts by 3.8 mV rms from 27 C to fast_hot (four seeds, schematic), mostly through the comparator's devices other than its input pair (review/drift_groups.py). offset_held measures what a part trimmed once does.
     - dac_step at each process at 27 C and at its own point (run T); rows offset_held and held_same_draw (4 samples a corner in CI; make held, 40 samples at ss's and ff's process); review/drift_groups.py; the model's held replay
     - Open. Run T (extracted): mean step at ss 0.668 mV at 27 C and 0.370 mV at -40 C (1.08/3.0 V), -45 %; at tt 0.849 mV at 27 C, 0.560 mV at -40 C (1.08/3.0 V) and 1.098 mV at 105 C (1.32/3.6 V), -34 and +29 %; at ff 1.013 and 1.225 mV at 27 and 105 C (1.32/3.6 V), +21 %; code -1 to 0 from 0.31 to 1.72 mV and range +-5.7 to +-19.0 mV over the seven points, so every step and range figure misses. Run H (``make held``, 40 samples at each of ss's and ff's process, extracted): at ss the held offset lies from -2.07 to +1.80 mV, no sample beyond +-3 mV (raw sigma 2.11 mV at 27 C); at ff from -3.18 to +4.18 mV, two samples of 40 beyond +-3 mV, both at 105 C: sample 39 at +4.18 mV (raw -0.98 mV at 27 C, code -1) and sample 40 at -3.18 mV (raw -0.55 mV, code 0), so the failures come from the offset's own drift, not from a large code times a moved step; at -40 C every ff sample lies from -0.74 to +1.56 mV. held_same_draw within 0.047 mV over the 80 samples. The model's replay (run M) keeps 99.899 % at ss and 93.772 % at ff within +-3 mV, in line with 0 and 2 of 40. In CI (runs G and J, four samples a corner, seeds 1 to 4, extracted) the held offset lies from -2.46 to +1.55 mV, the worst at fast_hot sample 4 at 105 C (raw -2.74 mV at 27 C, code -2, -0.36 mV after the trim at 27 C, +0.41 mV at -40 C), and held_same_draw is 0 in every sample; the model's replay in run J, whose DAC readings take the conditions one run each, keeps 99.782, 99.905 and 93.937 % at tt, slow_cold and fast_hot.
   * - S4
     - The new rows add 170 to 295 CPU-minutes to CI; a drawn front end lists every finger.
     - medium
     - One held sample timed at slow_cold first (about 110 s of CPU, against 200 s for a trim run), four samples a corner in CI, 40 in ``make held``; the held bench reads the ends by bisection in the deck, with the logic in the loop at 27 C only.
     - ``.ci/run``'s printed wall and CPU time (run G)
     - Not met. Run G (f4edf17): 55 min 39 s of wall time and 286 min 46 s of CPU; the model bench read its 12 seeds and the DAC's conditions one after another, about 14 min a corner, in the spec check (1897 s) and again under the fault trim_mirror_third (faults 1368 s). Run J (a6d4274), the seeds side by side, each in a run folder of its own, and the DAC's conditions one run each: 36 min 43 s of wall time and 241 min 42 s of CPU (spec check 1631 s, faults 499 s). At 242 CPU-minutes a run packed without a gap would still take 30 min on 8 cores, and the spec check's last 250 s ran the three dac_step runs alone. Run L (4b72bfb), dac_step's rows ahead of the held rows: 37 min 47 s and 264 min 48 s of CPU (spec check 1736 s, faults 450 s); the dac_step runs ended at 1543 s, and the held runs became the tail (1689 s), so the order gained nothing. Run N (050a262, no bench changed): 41 min 41 s and 283 min 44 s of CPU, so the same work varies by about 5 min from run to run; run R (6e92f06) 36 min 10 s and 254 min 28 s. Pending item ci_time.

Runs
----

- Run C: ``bash .ci/run`` in a clean clone of de39adc with an empty HOME, on this machine (8
  cores; ``make mc`` and ``make crossings`` ran beside it at a lower priority). Extracted. Its
  own ``spec/table.md`` is the README's results table.
- Run D: ``bash .ci/run`` in a clean clone of 4964964 with an empty HOME, on this machine (8
  cores; two power-up runs of ``make crossings`` beside it). Extracted. Both configurations ended
  SIGNOFF PASS; its ``spec/table.md`` is the README's results table.
- Run E: the same on 7253221, which adds the routed netlist's run of the logic bench to the
  flow's command bench: 20 min 4 s of wall time and 124 min 19 s of CPU, both configurations
  SIGNOFF PASS, every row of run D with the same figure.
- Run F: the same on acae8cf (a review pass: names, the model bench's decks, notes): 19 min 38 s
  of wall time and 123 min 6 s of CPU, both configurations SIGNOFF PASS, the same table as run E.
- Run P: a copy of the delay bench with probes on FN, FP, OUTP and OUTN at the end of the reset
  phase before the falling decision (kept outside the project), at the 18 points of delay_20mv,
  on the schematic of the committed circuits with wire estimates from the drawn layout (22 fF on
  FN/FP, 6 fF on OUTP/OUTN).
- Run G: ``bash .ci/run`` in a clean clone of f4edf17 with an empty HOME, on this machine (8
  cores, nothing else running), with the held bench (four samples a corner) and the model bench
  that reads the whole receiver: 55 min 39 s of wall time and 286 min 46 s of CPU.
  ``signoff/slicer.toml`` ended SIGNOFF OPEN, its failures all pending (dac_step_mid,
  dac_step_mean, dac_range, model_held_yield); ``signoff/slicer_core.toml`` SIGNOFF PASS.
- Run J: the same on a6d4274, the model bench's seeds side by side and its DAC readings one
  run a condition, the held rows first among the project's rows: 36 min 43 s of wall time and
  241 min 42 s of CPU, the same verdicts. Every row has run G's figure but the model's:
  model_held_yield 99.782, 99.905 and 93.937 % at tt, slow_cold and fast_hot (run G: 99.772,
  99.899, 93.772), model_range_sigmas 5.97, 3.65 and 4.22 (run G: 5.95, 3.65, 4.22): read
  in runs of their own condition, the DAC's thresholds at codes -1, 0, 1 and 2 kept run G's
  figures, those at codes 4 and 8 moved by up to 0.06 mV, and code -16's by 0.49 mV at
  fast_hot's process at -40 C (mean step there 0.796 mV against 0.810).
- Run L: the same on 4b72bfb (the docs of runs G and J; dac_step's rows moved ahead of the held
  rows): 37 min 47 s of wall time and 264 min 48 s of CPU, the same verdicts and every figure of
  run J. Its ``spec/table.md`` is the README's results table.
- Run N: the same on 050a262 (docs and a pending reason): 41 min 41 s of wall time and 283 min
  44 s of CPU, the same verdicts and every figure of run L. Its log showed that CI printed the
  open items only where a row failed (signoff's own ``[open: ...]``), not the project's own
  items such as trim_tracking; ``.ci/run`` now prints ``signoff/pending`` whole at the end.
- Run R: the same on 6e92f06, which prints ``signoff/pending`` whole at the end: exit 0, 36 min
  10 s of wall time and 254 min 28 s of CPU, the same verdicts and every figure of run L.
- Run H: ``make held`` on a2fc887 (its target's sign-off command, three runs side by side),
  slicer_core extracted: 40 samples at slow_cold and 40 at fast_hot, table below.
- Run T: ``make steps`` and ``make front-delay`` on a2fc887, slicer_core extracted: dac_step and
  fe_ac at the seven points of review/steps.toml, and the front_delay bench at the three corners,
  -40 and 105 C and 0.2, 1.2 and 2.2 V (18 points).
- Run K: the same probe deck and the hyst bench as first written (ramp +-0.8 mV, the same slope)
  on the comparator of 418e803 with 17 fF on FN/FP and 10 fF on OUTP/OUTN, slow_cold.
- Run M: ``signoff sim signoff/slicer.toml model`` at tt, slow_cold and fast_hot, one corner a run
  and two side by side, outside CI, with the model bench that reads the whole receiver's raw
  offset (finding E4), extracted; then ``make model-replay REPLAY_RUN=`` on the three fits (100,000
  parts a corner, seed 1). slow_cold took 6 min 22 s of wall time and 379 s of CPU alone.
- Run S: ``bash .ci/run`` on 5f6eba8, the first cut, before the changes of D1 to D6. Figures
  marked "first cut" are from it or from the review targets run on that cut, and were not
  rerun after the comparator and preamp changed.

Mismatch run (``make mc``)
--------------------------

``make mc`` (the trim bench, slow_cold, mismatch seeds 1 to 40, slicer_core extracted) was run
on commit de39adc with five runs side by side; all 40 samples completed:

.. list-table:: make mc, completed samples
   :header-rows: 1

   * - Figure
     - Result
     - Limit or budget
   * - raw offset sigma (offset_raw_mv)
     - 1.73 mV (range -2.14 to +5.08)
     - stretch row: at most 8 mV
   * - trimmed offset (offset_mv)
     - -0.24 to +0.28 mV
     - +-3 mV
   * - common-mode shift (cm_shift_mv), rms and worst
     - 1.71 mV rms, 4.49 mV worst (seed 21)
     - 10 mV; sigma budget 2.5 mV
   * - samples failing a row
     - 0
     - 0

Held run (``make held``, run H)
-------------------------------

The held bench on mismatch samples 1 to 40 at each of ss's process (corner slow_cold: wcs
passives) and ff's (corner fast_hot: bcs passives), slicer_core extracted: each sample trimmed
once by the trim logic at 27 C, 1.2/3.3 V and 1.2 V common mode, its code held, the offset read
at -40 C (1.08/3.0 V) and at 105 C (1.32/3.6 V), then the raw offset read again at 27 C. All 80
samples completed. Sigmas are signoff's, over the 40.

.. list-table:: make held, run H
   :header-rows: 1

   * - Figure
     - ss (slow_cold)
     - ff (fast_hot)
     - Limit or budget
   * - raw offset at 27 C, range and sigma
     - -3.26 to +6.01 mV, 2.11 mV
     - -5.47 to +7.62 mV, 2.70 mV
     -
   * - code found at 27 C
     - -5 to +9
     - -5 to +7
     -
   * - offset at 27 C with the code (the search's residual)
     - -0.44 to +0.70 mV
     - -0.64 to +0.93 mV
     -
   * - held offset at -40 C
     - -0.81 to +1.43 mV, sigma 0.59 mV
     - -0.74 to +1.56 mV, sigma 0.52 mV
     - +-3 mV (offset_held)
   * - held offset at 105 C
     - -2.07 to +1.80 mV, sigma 0.91 mV
     - -3.18 to +4.18 mV, sigma 1.61 mV
     - +-3 mV (offset_held)
   * - drift from 27 C with the code held, rms, to -40 / 105 C
     - 0.68 / 0.78 mV
     - 0.55 / 1.38 mV
     - 0.8 mV own drift (S2)
   * - samples beyond +-3 mV
     - 0
     - 2 (samples 39 and 40, at 105 C)
     - 0
   * - raw offset read again (held_same_draw)
     - 0 mV on every sample
     - -0.047 to 0 mV
     - +-0.1 mV

Model replay (run M)
--------------------

The whole receiver's raw offset on the model bench's 12 seeds, at each corner's process and
passives, and the production trim replayed on 100,000 parts a corner drawn from the seeds' raw
offsets and drifts (their covariance): trimmed by the search at 27 C with the 27 C DAC, noise
and search shift, then read at each end with that end's DAC.

.. list-table:: make model-replay on run M's fits
   :header-rows: 1

   * - Process (corner)
     - Raw sigma, 27 / -40 / 105 C (mV)
     - Drift sigma to -40 / 105 C (mV)
     - Mean step, 27 / -40 / 105 C (mV)
     - Within +-3 mV at -40 / 105 C / both (%)
     - Largest residual at the ends (mV)
   * - tt
     - 2.136 / 1.742 / 3.087
     - 0.587 / 1.216
     - 0.820 / 0.547 / 1.053
     - 100.000 / 99.772 / 99.772
     - 4.63
   * - ss (slow_cold)
     - 1.868 / 1.553 / 2.468
     - 0.498 / 0.916
     - 0.641 / 0.366 / 0.897
     - 99.999 / 99.900 / 99.899
     - 4.07
   * - ff (fast_hot)
     - 2.751 / 2.096 / 4.488
     - 0.874 / 1.996
     - 0.991 / 0.810 / 1.222
     - 100.000 / 93.772 / 93.772
     - 7.02

Every part is within +-3 mV at 27 C. The drift to 105 C follows the raw offset (correlation 0.67,
0.51 and 0.78 over the seeds; it grows by 38, 25 and 57 % of the raw offset at 27 C, while the
mean step grows by 28, 40 and 23 %), and 0.94, 0.82 and 1.30 mV rms of it is unrelated to the raw
offset. The residual at 105 C is 1.0, 0.9 and 1.6 mV rms. The search at each corner's own
conditions, as the locked rows trim, keeps every part within +-3 mV (largest residual 1.05, 1.71
and 1.71 mV).

Crossings (``make crossings``)
------------------------------

``make crossings`` was started on commit de39adc (slicer_core extracted, the other blocks
schematics), three runs side by side at a lower priority than CI and ``make mc``. prbs runs at
0.2 and 2.2 V; delay at 0.2 and 2.2 V and at -40 and 105 C; cm and loop at 0.2 and 2.2 V over
their rows' supply sweeps (VDDL 1.08 and 1.32 V, VDDH 3.0 and 3.6 V), which replace the
crossing's own supplies there. The trim bench ran later, with two mismatch samples at each
crossing (the second step of ``make crossings``, with the trim bench as changed for CI's CPU time in
the design notes: reltol 1e-3, common modes 0.2, 1.2 and 2.2 V; the circuits of de39adc). All 18 trim
runs met their rows. Limits: 0 errors, 500 ps, 0.6 to 0.9 V, 45 deg, +-3 mV, 10 mV.

.. list-table:: Crossings (worst of the runs, extracted slicer_core)
   :header-rows: 1

   * - Crossing
     - prbs errors
     - t_cq at 20 mV (ps)
     - latch common mode (V)
     - loop phase margin (deg)
     - trimmed offset, samples 1 and 2 (mV)
     - common-mode shift, samples 1 and 2 (mV)
   * - ss_hot_low: ss, 105 C, 1.08/3.0 V, wcs
     - 0 (2 runs)
     - 387.7 (4 runs)
     - 0.772 to 0.850 (8 runs)
     - 71.3 (8 runs)
     - -0.19, -0.02
     - 0.42, 2.10
   * - ff_cold_high: ff, -40 C, 1.32/3.6 V, bcs
     - 0 (2 runs)
     - 228.7 (4 runs)
     - 0.685 to 0.762 (8 runs)
     - 59.0 (8 runs)
     - +0.17, -0.18
     - 0.61, 1.44
   * - ff_hot_low: ff, 105 C, 1.08/3.0 V, bcs
     - 0 (2 runs)
     - 284.1 (4 runs)
     - 0.690 to 0.764 (8 runs)
     - 66.7 (8 runs)
     - +0.21, -0.51
     - 0.57, 2.15
   * - tt_wcs: tt, 27 C, 1.2/3.3 V, wcs
     - 0 (2 runs)
     - 281.5 (4 runs)
     - 0.773 to 0.851 (8 runs)
     - 65.4 (8 runs)
     - +0.49, -0.35
     - 0.47, 2.04
   * - tt_bcs: tt, 27 C, 1.2/3.3 V, bcs
     - 0 (2 runs)
     - 301.9 (4 runs)
     - 0.683 to 0.758 (8 runs)
     - 64.0 (8 runs)
     - -0.03, +0.21
     - 0.62, 1.77
   * - ss_bcs: ss, -40 C, 1.08/3.0 V, bcs
     - 0 (2 runs)
     - 415.2 (4 runs)
     - 0.677 to 0.753 (8 runs)
     - 61.6 (8 runs)
     - +0.16, +0.03
     - 0.34, 2.36
   * - ff_wcs: ff, 105 C, 1.32/3.6 V, wcs
     - 0 (2 runs)
     - 214.0 (4 runs)
     - 0.781 to 0.858 (8 runs)
     - 68.4 (8 runs)
     - -0.34, +0.02
     - 0.67, 1.20
   * - sf: sf, 27 C, 1.2/3.3 V
     - 0 (2 runs)
     - 282.7 (4 runs)
     - 0.727 to 0.804 (8 runs)
     - 64.4 (8 runs)
     - +0.17, +0.47
     - 0.55, 1.61
   * - fs: fs, 27 C, 1.2/3.3 V
     - 0 (2 runs)
     - 295.1 (4 runs)
     - 0.728 to 0.805 (8 runs)
     - 64.4 (8 runs)
     - +0.47, +0.42
     - 0.40, 1.91

Power-up
--------

The powerup bench brings VDDH and VDDL up from 0 V, each in tramp (50 ns or 1 us), 100 ns apart,
with the clock (its swing following VDDL) and a 1100 pattern at +-50 mV and 1.2 V common mode
running from the start, IBIAS rising with VDDH and the flop's reset released once both supplies
are up. It then checks 32 decisions and the latch common mode, 150 ns after the second ramp, and
records the highest voltage on the sg13_lv nodes that the VDDH domain drives (LSP, LSN, the fold
mirrors' nodes, VREF, BLS, BTRIM). The twelve runs were made on the circuits of commit 4964964
(slicer_core extracted), three or four side by side.

.. list-table:: Power-up
   :header-rows: 1

   * - Corner
     - First supply
     - Ramp
     - Errors in 32 bits
     - Latch common mode (V)
     - Highest lv node (V)
   * - slow_cold
     - VDDH
     - 50 ns
     - 0
     - 0.860
     - 1.028
   * - slow_cold
     - VDDL
     - 50 ns
     - 0
     - 0.862
     - 1.309
   * - slow_cold
     - VDDH
     - 1 us
     - 0
     - 0.767
     - 0.989
   * - slow_cold
     - VDDL
     - 1 us
     - 0
     - 0.773
     - 1.031
   * - fast_hot
     - VDDH
     - 50 ns
     - 0
     - 0.764
     - 1.314
   * - fast_hot
     - VDDL
     - 50 ns
     - 0
     - 0.768
     - 1.575
   * - fast_hot
     - VDDH
     - 1 us
     - 0
     - 0.764
     - 0.988
   * - fast_hot
     - VDDL
     - 1 us
     - 0
     - 0.764
     - 0.988
   * - ff_cold_high
     - VDDH
     - 50 ns
     - 0
     - 0.762
     - 1.322
   * - ff_cold_high
     - VDDL
     - 50 ns
     - 0
     - 0.765
     - 1.636
   * - ff_cold_high
     - VDDH
     - 1 us
     - 0
     - 0.762
     - 1.024
   * - ff_cold_high
     - VDDL
     - 1 us
     - 0
     - 0.762
     - 1.024

The bias and the common-mode loop start with no help from the bench in every run, and every
decision is right. With VDDL first and a 50 ns VDDH ramp, LSP/LSN are kicked above VDDL (finding
E1 and the design notes): 1.575 V at fast_hot and 1.636 V at ff_cold_high, the latter over the
kit's 1.6 V rating of sg13_lv. With 1 us ramps the highest lv node is the one of normal operation
(the same in both orders at fast_hot and ff_cold_high), 1.031 V at most. The datasheet asks for a
VDDH ramp of 1 us or more when VDDL comes first. At slow_cold the 50 ns runs read the latch
common mode (0.86 V) before the loop has settled to its 0.77 V.
