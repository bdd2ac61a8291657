# akara-slicer datasheet

akara-slicer is a trimmed LVDS/SLVS receiver hard macro in IHP SG13G2. It takes 800 Mb/s data
at +-50 mV differential and any input common mode from 0.2 to 2.2 V, amplifies it in a
rail-to-rail preamplifier on VDDH (3.0 to 3.6 V), shifts it into the 1.2 V domain with two hv
source followers, and decides it in a modified double-tail latch on VDDL (1.08 to 1.32 V). An SR
latch drives DEC, and an sg13g2_dfrbpq_1 retimes it to DOUT on the next rising clock edge. A
5-bit signed current DAC inside the latch's first stage cancels the offset. The trim logic finds
the code in production and puts it on pins for fusing.

Every figure below names its corner, its source and the run that made it. "Extracted" means that
slicer_core (the latch and the trim DAC) is Magic's capacitance extraction of the drawn layout
while the other blocks are schematics with estimated wire loads. "Schematic" means every block
is a schematic. "Model" means the Python model in `model/`, fitted at that corner to
transistor simulations of the same run. The corners are tt (1.2/3.3 V, 27 C), slow_cold (ss,
1.08/3.0 V, -40 C, worst-case passives) and fast_hot (ff, 1.32/3.6 V, 105 C, best-case
passives).

## Ports

| port | direction | description |
|---|---|---|
| PADP, PADN | in | receiver inputs, 100 ohm rppd termination between them |
| VCT | inout | termination centre tap, 2 pF MIM to VSS inside; the tester may force it to 1.2 V |
| IBIAS | in | 20 uA into a diode-connected hv NMOS, the only reference current |
| CLK | in | VDDL clock; the latch decides on the rising edge and resets while CLK is low |
| T0..T4 | in | trim code, two's complement (T4 the sign); code c moves the threshold by (c + 1/2) steps |
| SRCH | in | high during the trim search, which raises the threshold by half a step |
| DEC | out | the decision, valid from t_cq after a rising CLK edge until the next one |
| DOUT | out | DEC retimed on the next rising edge |
| RST_N | in | asynchronous reset of the retiming flop, active low |
| VDDH, VDDL, VSS | supply | input stage, latch and logic, common ground |

The trim logic (`logic/slicer_ctrl.sv`, synthesised with the kit's standard cells) has these
ports.

| port | direction | description |
|---|---|---|
| clk | in | the receiver's CLK |
| rst_n | in | asynchronous reset, active low, released through two flops |
| trim_start | in | a rising edge starts the search (resynchronised by two flops) |
| dout | in | the receiver's DOUT |
| fuse_code[4:0], fuse_valid | in | the fused code; fuse_valid high drives it to the DAC and keeps a search from starting; if it rises during a search, the search stops with done low and code_out unchanged |
| dac_code[4:0], dac_search | out | to T4..T0 and SRCH |
| code_out[4:0], done | out | the found code for the fuse writer, and its valid flag |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDH | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | | 105 | C |
| input common mode | 0.2 | | 2.2 | V |
| input differential (each level) | 50 | | | mV |
| data rate | | 800 | | Mb/s |
| IBIAS | | 20 | | uA |
| CLK edges (50 ohm source) | | 50 | | ps |
| supply ramp time, VDDL up first | 1 | | | us |

The clock samples near mid-eye at the latch inputs: the rising CLK edge comes 470 ps after the
middle of the bit at the pins, as in every bench of the electrical table. The front end delays
the data from the pins' zero crossing to the latch inputs' by 557 ps at tt and 1.2 V at -40 C
and 625 ps at 105 C; over the three corners at -40 and 105 C and 0.2, 1.2 and 2.2 V the delay
runs from 260 ps (tt, -40 C, 2.2 V) to 790 ps (slow_cold, 105 C, 0.2 V), so the edge lands
within 320 ps of the latch-input eye's centre (front_delay bench, +-20 mV steps, slicer_core
extracted; `make front-delay`, run T).

## Electrical characteristics

All figures in this section come from run J, `bash .ci/run` on commit a6d4274 in a clean clone
with an empty HOME (sign-off of `signoff/slicer.toml` and `signoff/slicer_core.toml`; design
review, "Runs"; run L on 4b72bfb gave every figure the same), unless a row names another. Transistor figures are extracted (slicer_core from
its layout, the rest schematics); "min" and "max" are over every corner and condition that the
row's bench runs, and "typ" is the tt figure where the bench runs at tt. The sign-off's own
table (the README's) reads "met on the schematic" for these rows all the same, as the other
blocks are schematics; its run's netlists folder shows slicer_core as the extracted netlist,
which the source column here names.

| parameter | conditions | min | typ | max | unit | where min / max | source |
|---|---|---|---|---|---|---|---|
| bit errors, 127 PRBS7 bits | 800 Mb/s, +-50 mV, 0.2, 1.2 and 2.2 V, every corner | 0 | 0 | 0 | bits | | extracted |
| bit errors, 127 PRBS7 bits | 1.25 Gb/s, the same conditions | 0 | 0 | 0 | bits | | extracted |
| clock-to-output delay, CLK to DEC | 20 mV at the pins, -40 and 105 C, 0.2 to 2.2 V | 169.2 | 220.2 (tt, -40 C, 1.2 V) | 387.8 | ps | fast_hot -40 C 2.2 V / slow_cold 105 C 0.2 V | extracted |
| clock-to-output delay, slicer_core alone | 20 mV at its inputs from the lshift's impedance, srbuf load, -40 and 105 C | | | 301.5 | ps | slow_cold 105 C | extracted (slicer_core.toml) |
| offset after trim | 1.2 V, trim search at the corner, 8 samples a corner | -0.50 | | +0.42 | mV | fast_hot sample 5 / tt sample 2 | extracted |
| offset before trim, sigma | 1.2 V, 8 samples a corner | 1.68 | 2.07 | 4.08 | mV | slow_cold / fast_hot | extracted |
| offset shift after trim | 0.2 and 2.2 V against 1.2 V, same samples | 0.36 | | 3.40 | mV | slow_cold samples 1 / 7 | extracted |
| trim step, code -1 to 0 | at the pins, 1.2 V | 0.31 | 1.30 | 1.72 | mV | slow_cold / fast_hot | extracted (dac_step) |
| trim step, mean of -16 to 15 | at the pins, 1.2 V | 0.37 | 0.85 | 1.23 | mV | slow_cold / fast_hot | extracted (dac_step) |
| trim range each side | at the pins, 1.2 V | 5.7 | 13.2 | 19.0 | mV | slow_cold / fast_hot | extracted (dac_step) |
| search half step | SRCH high, in steps | 0.35 | 0.35 | 0.67 | steps | tt / slow_cold | extracted (dac_step) |
| hysteresis band | slow ramp up and down, 0.04 mV a clock, 1.2 V | 0 | 0 | 0.042 | mV | tt / slow_cold | extracted |
| front-end noise, input-referred | 1 kHz to 2 GHz, .noise, referred by the 10 MHz gain | 87.8 | | 179.1 | uV rms | slow_cold 2.2 V / fast_hot 0.2 V | schematic front end, clock stopped (estimate) |
| power, VDDH and VDDL | 800 Mb/s, PRBS7, tt | 5.64 | 6.54 (1.2 V) | 7.69 | mW | 2.2 V / 0.2 V | extracted |
| latch input common mode | every supply and input common mode | 0.690 | | 0.846 | V | fast_hot 2.2 V VDDL 1.08 V VDDH 3.0 V / slow_cold 1.2 V 1.32 V 3.6 V | extracted |
| common-mode loop phase margin | every supply and input common mode | 62.9 | | 96.2 | deg | slow_cold 0.2 V 1.08 V 3.6 V / slow_cold 2.2 V 1.32 V 3.0 V | extracted |
| front-end gain, 10 MHz | LSP - LSN over the pins, 1.2 V | 5.53 | 6.55 | 7.14 | V/V | fast_hot / slow_cold | model bench (.ac) |
| front-end bandwidth | -3 dB, 1.2 V | 0.39 | 0.44 | 0.48 | GHz | fast_hot / slow_cold | model bench (.ac) |
| regeneration time constant tau | fit of t0 + tau ln(1 + V1/Vod) | 21.3 | 29.3 | 51.2 | ps | fast_hot / slow_cold | model |
| model delay error | 5, 20 and 100 mV, both edges (never fitted on) | | 0.92 | 1.45 | % | / fast_hot | model against extracted |
| retiming flop setup | sg13g2_dfrbpq_1, 10 % push-out | 90 | 119 | 212 | ps | fast_hot / slow_cold | schematic (kit cell) |
| bit error rate, log10 | +-50 mV, 800 Mb/s, mid-eye, 3 mV residual offset | | -15707 | -8181 | | / fast_hot | model |
| trim yield | trim search replayed on 10,000 parts at the corner's conditions, within +-3 mV | 100 | 100 | | % | | model (raw spread of the whole receiver, 12 seeds) |
| trim range over the raw offset sigma | range each side over the sigma of 12 seeds, pins to DEC | 3.65 | 5.97 | | sigma | slow_cold / | model (whole receiver) |
| offset held after one trim | trimmed at 27 C, 1.2/3.3 V; read at -40 C (1.08/3.0 V) and 105 C (1.32/3.6 V), 1.2 V; 4 samples a corner | -2.46 | | +1.55 | mV | fast_hot sample 4 / fast_hot sample 1, both at 105 C | extracted (held bench) |
| share within +-3 mV after one trim | the production trim replayed on 100,000 parts, read at -40 C and 105 C | 93.94 | 99.78 | 99.91 | % | fast_hot / slow_cold | model (whole receiver) |
| trim logic, bench failures and unknowns after reset | Icarus, RTL | | 0 and 0 | | | | logic bench |
| trim logic on the routed netlist, bench failures and unknowns after reset | Icarus, the kit's cell models, zero delay | | 0 and 0 | | | | flow's netlist |
| trim logic, timing slack | stock OpenROAD flow, slow and fast, 5 % derate, 800 MHz | 0.031 | | | ns | setup at slow | flow (routed, OpenRCX) |
| trim logic, routing and DRC violations | | | 0 | | | | flow |

The model's delay against the transistors at the points it was never fitted on:

| corner | overdrive (mV) | edge | transistors (ps) | model (ps) | error (%) |
|---|---|---|---|---|---|
| tt | 5 | rise | 264.2 | 265.0 | +0.30 |
| tt | 5 | fall | 280.2 | 279.3 | -0.31 |
| tt | 20 | rise | 228.8 | 227.8 | -0.43 |
| tt | 20 | fall | 244.1 | 241.8 | -0.92 |
| tt | 100 | rise | 192.6 | 193.7 | +0.55 |
| tt | 100 | fall | 205.9 | 207.7 | +0.85 |
| slow_cold | 5 | rise | 335.7 | 338.9 | +0.95 |
| slow_cold | 5 | fall | 356.7 | 355.1 | -0.45 |
| slow_cold | 20 | rise | 285.2 | 286.6 | +0.49 |
| slow_cold | 20 | fall | 309.2 | 308.5 | -0.22 |
| slow_cold | 100 | rise | 257.0 | 257.2 | +0.07 |
| slow_cold | 100 | fall | 278.5 | 280.1 | +0.58 |
| fast_hot | 5 | rise | 236.0 | 236.0 | -0.02 |
| fast_hot | 5 | fall | 248.4 | 247.6 | -0.34 |
| fast_hot | 20 | rise | 207.9 | 206.8 | -0.54 |
| fast_hot | 20 | fall | 220.2 | 218.3 | -0.84 |
| fast_hot | 100 | rise | 171.6 | 174.1 | +1.45 |
| fast_hot | 100 | fall | 183.2 | 185.6 | +1.35 |

The model bench's delay runs at each corner's own temperature, with the level held for two
clocks, so its 20 mV figure (242 ps at tt, 27 C) differs from the delay bench's, which runs at -40
and 105 C.

The offset rows above trim each part at the corner where it is read, as the specification's
offset row asks. A part is trimmed once, at 27 C, and then used from -40 to 105 C; what that
holds is in "What one trim holds" below, and it does not yet hold +-3 mV at every part.


## Trimming in production

The tester trims each receiver once, with the part at room temperature and typical supplies.

1. Apply VDDH 3.3 V, VDDL 1.2 V and IBIAS 20 uA, and run CLK at 800 MHz. Hold fuse_valid low.
2. Short the input: PADP and PADN both at 1.2 V (force VCT to 1.2 V with the pads open, or drive
   both pads from one 1.2 V source through 50 ohm each).
3. Release rst_n and wait at least 400 clock cycles (0.5 us), more than ten times the settling
   time constant of the bias, the common-mode loop and BTRIM (about 40 ns).
4. Raise trim_start. The logic now sets SRCH and tries the code bits from the sign bit T4 down to
   T0, in offset-binary order (the first trial is code 0). For each bit it sets the trial code,
   drops 3 clocks for the receiver's latency, and counts the ones of DOUT over the next 16
   clocks. 8 or more ones mean the threshold is still below zero, and the bit is cleared. The
   search takes 5 x 19 = 95 clocks after the two-clock synchroniser, about 122 ns.
5. Wait for done (or at least 100 clocks after trim_start), then read code_out[4:0].
6. A code of +15 or -16 may mean that the offset lies beyond the trim range. Step 8 decides.
7. Write code_out into the fuses. After the fuses are blown, power-cycle, set fuse_valid from the
   fuse-valid bit, and read dac_code back: it must equal the code written.
8. Check the trimmed offset against its limit: with +3 mV differential at the pins (1.2 V common
   mode), DOUT must be 1 on every one of 256 clocks, and with -3 mV it must be 0 on every one. The
   receiver's noise (0.18 mV rms at most, the noise row of runs D and J, an estimate from .noise) is
   more than ten times smaller than the margin, so a part
   that fails either read has an offset beyond +-3 mV. Reject it.

The Python model replays this procedure (see below).

### What one trim holds

A code found at 27 C and 1.2/3.3 V is kept at -40 C and 105 C, where both the raw offset and the
DAC's step have moved. The step at the pins, 1.2 V common mode, at each process with its
corner's passives, at 27 C with 1.2/3.3 V and at each temperature end with that end's supplies
(-40 C: 1.08/3.0 V; 105 C: 1.32/3.6 V); dac_step bench, slicer_core extracted, `make steps`
(run T of the design review, on a2fc887):

| process | 27 C: code -1 to 0 / mean / range each side (mV) | -40 C | 105 C | mean step change from 27 C |
|---|---|---|---|---|
| ss (wcs passives) | 0.99 / 0.67 / 10.4 | 0.31 / 0.37 / 5.7 | not run | -45 % at -40 C |
| tt | 1.30 / 0.85 / 13.2 | 0.70 / 0.56 / 8.7 | 1.60 / 1.10 / 17.0 | -34 % at -40 C, +29 % at 105 C |
| ff (bcs passives) | 1.43 / 1.01 / 15.7 | not run | 1.72 / 1.23 / 19.0 | +21 % at 105 C |

The held offset, each sample trimmed once by the trim logic at 27 C, 1.2/3.3 V and 1.2 V common
mode at its process and passives, its code held and the offset read at -40 C and 105 C with
those ends' supplies (held bench, slicer_core extracted):

| process | samples | held offset at -40 C (mV) | held offset at 105 C (mV) | beyond +-3 mV | run |
|---|---|---|---|---|---|
| ss (slow_cold) | 40 | -0.81 to +1.43 | -2.07 to +1.80 | 0 | `make held`, run H (a2fc887) |
| ff (fast_hot) | 40 | -0.74 to +1.56 | -3.18 to +4.18 | 2, both at 105 C | `make held`, run H (a2fc887) |
| tt | 4 (CI) | -0.28 to +0.28 | -0.98 to +1.18 | 0 | `.ci/run`, runs G (f4edf17), J (a6d4274) and L (4b72bfb) |
| ss (slow_cold) | 4 (CI) | -0.70 to +0.39 | -0.44 to +1.23 | 0 | `.ci/run`, runs G, J and L |
| ff (fast_hot) | 4 (CI) | -0.55 to +0.41 | -2.46 to +1.55 | 0 | `.ci/run`, runs G, J and L |

The model replays the same procedure on 100,000 parts a corner (raw offsets and drifts of its
12 seeds, whole receiver, run M of the design review): 99.772 % (tt), 99.899 % (ss) and 93.772 %
(ff) stay within +-3 mV at both ends, every loss at 105 C, in line with the 0 and 2 of 40
samples above; in CI (run J, the DAC read at each condition in a run of its own) 99.782, 99.905
and 93.937 %, so ss's process sits at the 99.9 % line. The two ff samples that fail had small raw offsets at 27 C (-0.98 and -0.55 mV,
codes -1 and 0): the loss is the raw offset's own drift to 105 C (1.38 mV rms at ff against the
0.8 mV budget), more than the step's change. Until the trim DAC's step follows the comparator
and that drift shrinks (the open items trim_tracking and raw_offset_drift), a part that must
hold +-3 mV over temperature should be trimmed at its operating temperature, or screened at
105 C as in step 8 of the procedure.

## Area

The drawn core, slicer_core (the latch, its trim DAC, substrate ties and guard ring), is
3480 um2 in sign-off (`signoff run signoff/slicer_core.toml` in run J, cell area from the layout built by
`layout/slicer_core.py`). The rest of the macro is not drawn yet. Its area is estimated from the
schematics: each MOS as its width times its length plus 1.2 um of source and drain, times 1.5
for wells and guard rings; each rppd as 1.5 times its width times its length plus 1 um of heads;
each MIM capacitor as 1.3 times its plate.

| block | estimate (um2) | what dominates |
|---|---|---|
| term | 1,800 | the 2 pF centre-tap capacitor |
| preamp | 8,200 | the hv PMOS pair (2 x 560/1 um) and the NMOS pair |
| pa_bias | 5,000 | the 3.75 pF compensation capacitor of the common-mode loop |
| lshift | 400 | the two 40 um hv followers |
| srbuf and the retiming flop | 80 | the flop's cell, 49 um2 |
| slicer_core (drawn) | 3,480 | |
| wiring between blocks, 30 % of the undrawn blocks | 4,600 | |
| whole macro | about 23,600 (0.024 mm2) | |

The MIM capacitors (about 4,600 um2 of the estimate) can sit above other circuits, which would
bring the macro near 19,000 um2. The trim logic is synthesised separately and placed with the
chip's standard cells; its cell area is in the flow's report (4,797 um2 of cells, 253 cells besides 1,465 fill cells, in a 136.9 um square die at 48 % utilisation; run J).


## Power-up

Both supplies may come up in either order. The bias and the common-mode loop start from IBIAS
alone, with no enable. The clock may run throughout.

With VDDL up first, VDDH must ramp from 0 to 3.0 V in 1 us or more. On a faster ramp the bias
lags VDDH, the level shifter's sinks stay off while its followers' gates pass VDDL, and the
latch's kickback lifts its inputs above VDDL: with a 50 ns ramp the comparator's lv input gates
reached 1.575 V at fast_hot and 1.636 V at ff, -40 C, 1.32/3.6 V, over the kit's 1.6 V rating of
sg13_lv. With VDDH first, a 50 ns ramp is safe.

The powerup bench (`make crossings`, last step) brings the supplies up from 0 V one after the
other, 100 ns apart, with the clock, IBIAS and a 1100 pattern at +-50 mV running, and checks 32
decisions once both are up. Schematic, slicer_core extracted.

| corner | first supply | ramp | errors in 32 bits | latch common mode (V) | highest lv node (V) |
|---|---|---|---|---|---|
| slow_cold | VDDH | 50 ns | 0 | 0.860 | 1.028 |
| slow_cold | VDDL | 50 ns | 0 | 0.862 | 1.309 |
| slow_cold | VDDH | 1 us | 0 | 0.767 | 0.989 |
| slow_cold | VDDL | 1 us | 0 | 0.773 | 1.031 |
| fast_hot | VDDH | 50 ns | 0 | 0.764 | 1.314 |
| fast_hot | VDDL | 50 ns | 0 | 0.768 | 1.575 |
| fast_hot | VDDH | 1 us | 0 | 0.764 | 0.988 |
| fast_hot | VDDL | 1 us | 0 | 0.764 | 0.988 |
| ff_cold_high | VDDH | 50 ns | 0 | 0.762 | 1.322 |
| ff_cold_high | VDDL | 50 ns | 0 | 0.765 | 1.636 |
| ff_cold_high | VDDH | 1 us | 0 | 0.762 | 1.024 |
| ff_cold_high | VDDL | 1 us | 0 | 0.762 | 1.024 |

The runs were made on commit 4964964, outside CI. At slow_cold the 50 ns runs read the latch
common mode before the loop has settled.


## Long runs

These run outside CI. Each was recorded with its run.

| run | what | result |
|---|---|---|
| `make mc` (commit de39adc) | trim bench, 40 mismatch samples, slow_cold, extracted | raw sigma 1.73 mV; trimmed -0.24 to +0.28 mV; shift rms 1.71 mV, worst 4.49 mV; no sample failing a row |
| `make crossings` (commits de39adc and 4964964) | shortest benches and two trim samples at nine crossings, extracted | no bit errors; t_cq 415.2 ps worst (ss, bcs, 105 C); latch common mode 0.677 to 0.858 V; loop margin 59.0 deg worst; trimmed offset -0.51 to +0.49 mV; shift 2.36 mV worst |
| power-up (commit 4964964) | twelve runs, see the power-up section | starts in every run; 1.636 V on lv gates only with VDDL first and a 50 ns ramp |
| `make held` (commit a2fc887, run H) | held bench, 40 mismatch samples at ss's and 40 at ff's process, extracted: trimmed once at 27 C, read at -40 and 105 C | ss: -2.07 to +1.80 mV, none beyond +-3 mV; ff: -3.18 to +4.18 mV, 2 of 40 beyond +-3 mV, both at 105 C; raw offset read again within 0.047 mV |
| `make steps` and `make front-delay` (commit a2fc887, run T) | dac_step and fe_ac at seven points; the front end's delay at 18 points, extracted | mean step 0.37 to 1.23 mV, change from 27 C -45 to +29 %; front-end gain 5.53 to 7.29; delay 260 to 790 ps |
| `make model-replay` on run M's fits (design review) | the trim search replayed on 100,000 parts a corner, whole receiver's raw spread; then the production trim, at 27 C, read at -40 C and 105 C | at each corner's conditions: 100.000 % within +-3 mV at tt, slow_cold and fast_hot, largest residual 1.05, 1.71 and 1.71 mV; trimmed at 27 C: within +-3 mV at both ends 99.772, 99.899 and 93.772 %, largest residual at the ends 4.63, 4.07 and 7.02 mV |
| `make model-replay` on run D's fits | the trim search replayed on 100,000 parts a corner | within +-3 mV: 100.000 % at tt, slow_cold and fast_hot; beyond half a mean step: 15.3, 24.1 and 15.5 % (the DAC's mid-scale DNL of about 0.7 step); largest residual 0.83, 0.84 and 1.30 mV |

The design review (`doc/design_review.rst`) keeps the full tables.


## Plots

Each plot's generator is committed in the project. The model plots come from `model/plots.py`
on the model bench's fits in run D (`spec/model/CORNER/model_fit.json` of its sign-off of
`signoff/slicer.toml`). The PRBS plot is one run of `benches/plot_prbs.py` on the files of commit 4964964.

| plot | generator | what it shows |
|---|---|---|
| ![offset against code](model_offset_code.png) | `model/plots.py` | threshold at the pins against trim code at three corners: the transistors' readings and the model's line |
| ![delay against overdrive](model_delay.png) | `model/plots.py` | clock-to-output delay against overdrive at the pins, both edges: transistors and the fitted model |
| ![BER against amplitude](model_ber.png) | `model/plots.py` | the bit error rate that the model predicts against input amplitude, 800 Mb/s, mid-eye |
| ![PRBS at the latch](prbs_latch.png) | `benches/plot_prbs.py` | LSP - LSN of the PRBS bench, tt, 1.2 V, with the rising clock edges (extracted slicer_core) |
| ![layout](slicer_core_layout.png) | `layout/plot.py` | the drawn slicer_core |

