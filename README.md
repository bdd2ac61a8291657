# akara-slicer

akara-slicer is a trimmed LVDS/SLVS receiver hard macro in IHP SG13G2 for the serial-link ports of
a network switch chip. It recovers 800 Mb/s data from +-50 mV differential at any input common
mode from 0.2 to 2.2 V, with its input stage on 3.0 to 3.6 V (VDDH) and its latch on 1.08 to
1.32 V (VDDL), from -40 to 105 C. Its offset is trimmed in production by a 5-bit signed current
DAC inside the comparator, set by a bit-by-bit search in SystemVerilog and put on pins for fusing.

The macro is signed off with `signoff`, a command that this project needs and does not contain
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN
means that everything that failed is on the list of open items, `signoff/pending`.

## Block diagram

```
        VDDH (sg13_hv)                                   |  VDDL (sg13_lv)
PADP --+--> preamp --PO/PN--> lshift --LSP/LSN--> slicer_core --OP/ON--> srbuf --DEC--> flop --> DOUT
       term  NMOS pair + folded      hv followers |   comparator (modified         ^ CLK    ^ CLK
PADN --+     PMOS pair, shared       drains on    |   double tail) + trim_dac
       VCT   loads, CMC sinks        VDDL         |     ^ T0..T4, SRCH  ^ BTRIM
               ^ BN BP VSWN VSWP VCAS CMC         |     |               |
IBIAS ------> pa_bias: mirrors, switch levels, VREF, common-mode OTA on (LSP+LSN)/2, BTRIM replica
                                                        ^ slicer_ctrl / trim_search (logic/, SystemVerilog)
```

`circuits/akara_slicer.sp` is the top level; every block is one file in `circuits/`.

## Results

The table is the own `spec/table.md` of `signoff run signoff/slicer.toml` inside `bash .ci/run`,
run L of the design review: commit 4b72bfb in a clean clone with an empty HOME, 37 min 47 s of
wall time on 8 cores and 264 min 48 s of CPU (user and system of every child). Run J on a6d4274
gave every figure the same; run G on f4edf17 the same but for the model's held yield and range in
sigmas (design review, "Runs").
`signoff/slicer.toml` ended SIGNOFF OPEN: what failed, the trim DAC's step and range rows and the
model's held yield, is all on the list of open items, so the receiver is not signed off.
`signoff run signoff/slicer_core.toml` in the same run ended SIGNOFF PASS: DRC clean in the kit's
deck, LVS matched, 3480.5 um2, and t_cq of slicer_core alone at 20 mV 301.5 ps worst (slow_cold,
105 C; limit 500 ps). Every row of the specification (the first sixteen) is met.

slicer_core (the comparator and trim DAC) is its extracted netlist in every bench and in the
model's bench: Magic's extraction of the drawn layout, capacitance only, with the trim DAC's
fingers merged (layout/merge_fingers.py). The other blocks are schematics with estimated wire
loads. The status column reads "on the schematic" all the same; the run's netlists folder shows
slicer_core as the extracted netlist. "Where" is the corner and condition of the worst value;
each row's values are in that run's `spec/values.csv`. The last thirteen rows are the project's
own. The model, logic and flow rows come from command benches: the Python model fitted at each
corner, the trim logic's Icarus bench, and the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bit errors, 127 PRBS7 bits at 800 Mb/s, +-50 mV at the pins, typical corner | at most 0 | 0 | bits | tt vcm=0.2 | 0 | 0 | met on the schematic |
| bit errors, 127 PRBS7 bits at 800 Mb/s, +-50 mV at the pins, every corner, extracted comparator | at most 0 | 0 | bits | tt vcm=0.2 | 0 | 0 | met on the schematic |
| input offset after the trim search, 1.2 V common mode, 8 mismatch samples per corner | at least -3, at most 3 | -0.50496 | mV | fast_hot sample 5 | -0.50496 | 0.41831 | met on the schematic |
| offset shift after trim over 0.2 to 2.2 V common mode, same samples | at most 10 | 3.4014 | mV | slow_cold sample 7 | 0.35994 | 3.4014 | met on the schematic |
| clock-to-output delay at 20 mV input, extracted comparator | at most 500 | 387.84 | ps | slow_cold temp=105 vcm=0.2 | 169.2 | 387.84 | met on the schematic |
| front-end noise 1 kHz to 2 GHz, input-referred by midband gain, estimated from .noise | at most 1000 | 179.09 | uV | fast_hot vcm=0.2 | 87.843 | 179.09 | met on the schematic |
| power from VDDH and VDDL at 800 Mb/s, typical corner | at most 12 | 7.6891 | mW | tt vcm=0.2 | 5.6378 | 7.6891 | met on the schematic |
| latch input common mode at every supply and input common mode | at least 0.6, at most 0.9 | 0.84606 | V | slow_cold vcm=1.2 vdd=1.32 vddh=3.6 | 0.68996 | 0.84606 | met on the schematic |
| phase margin of the common-mode feedback loop at every supply and input common mode | at least 45 | 62.867 | deg | slow_cold vcm=0.2 vdd=1.08 vddh=3.6 | 62.867 | 96.187 | met on the schematic |
| model delay against transistors at 5, 20 and 100 mV overdrive | at most 20 | 1.4497 | % | fast_hot | 0.924 | 1.4497 | met on the schematic |
| failures of the self-checking bench of the trim search, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the trim search's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup and hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.0307 | ns | tt | 0.0307 | 0.0307 | met |
| bit errors, 127 PRBS7 bits at 1.25 Gb/s, +-50 mV, every corner | at most 0 | 0 | bits | tt vcm=0.2 | 0 | 0 | met on the schematic (stretch) |
| offset sigma before trim, 1.2 V common mode | at most 8 | 4.0849 | mV | fast_hot, sigma of 8 samples | 1.6833 | 4.0849 | met on the schematic (stretch) |
| trim search half step at the pins, in steps, 1.2 V common mode | at least 0.25, at most 0.75 | 0.67254 | steps | slow_cold | 0.34858 | 0.67254 | met on the schematic |
| trim step from code -1 to 0 at the pins, 1.2 V common mode | at least 1.3, at most 2 | 0.31151 | mV | slow_cold | 0.31151 | 1.7153 | missed on the schematic |
| trim step, mean over the codes, at the pins, 1.2 V common mode | at least 1.3, at most 2 | 0.37013 | mV | slow_cold | 0.37013 | 1.225 | missed on the schematic |
| trim range each side at the pins, 1.2 V common mode | at least 20 | 5.737 | mV | slow_cold | 5.737 | 18.988 | missed on the schematic |
| input offset trimmed at 27 C and held, worse of -40 C (1.08 V, 3.0 V) and 105 C (1.32 V, 3.6 V), 1.2 V common mode | at least -3, at most 3 | -2.46 | mV | fast_hot sample 4 | -2.46 | 1.5547 | met on the schematic |
| raw offset read again at the end of the held bench's run, less the first reading | at least -0.1, at most 0.1 | 0 | mV | tt sample 1 | 0 | 0 | met on the schematic |
| width of the band where the decision depends on history, slow ramp up and down, 1.2 V common mode | at most 0.2 | 0.042001 | mV | slow_cold | 0 | 0.042001 | met on the schematic |
| share of parts trimmed within +-3 mV, trim search replayed on 10,000 parts at the corner's conditions, model (raw spread of the whole receiver, 12 seeds) | at least 99.9 | 100 | % | tt | 100 | 100 | met on the schematic |
| log10 of the bit error rate at +-50 mV, 800 Mb/s, mid-eye, 3 mV residual offset, model | at most -12 | -8180.9 | log10 | fast_hot | -25695 | -8180.9 | met on the schematic |
| trim range each side over the raw offset sigma of 12 mismatch seeds (whole receiver, pins to DEC), model | at least 3.3 | 3.6543 | sigma | slow_cold | 3.6543 | 5.9662 | met on the schematic |
| share of parts within +-3 mV at -40 C and at 105 C after one trim at 27 C, replayed on 100,000 parts drawn from 12 seeds' raw offsets and drifts, model | at least 99.9 | 93.937 | % | fast_hot | 93.937 | 99.905 | missed on the schematic |
| failures of the trim logic's bench on the routed netlist, Icarus with the kit's cell models | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset on the routed netlist, Icarus with the kit's cell models | at most 0 | 0 |  | tt | 0 | 0 | met |

Open items stay in `signoff/pending`, printed whole at the end of CI. The trim DAC's step is
0.31 to 1.72 mV at the pins against the project's 1.3 to 2.0 mV (extracted, run L), and it moves
by -45 to +29 % between 27 C and the temperature ends (extracted, run T; trim_tracking, after
three recorded attempts); a part trimmed once at 27 C keeps its held offset within +-3 mV in CI's
four samples a corner (extracted, run L), but 2 of 40 ff samples in `make held` (extracted, run H)
and 6 % of the model's ff parts (model, run L) leave it at 105 C, mostly through the raw offset's
own drift (raw_offset_drift, model_held_yield). CI takes 37 min 47 s (run L) against a 30 min target (ci_time).
The datasheet gives each figure with its corner and source.

## Getting started

On a machine with the tools below, from the project root:

```
make sim BENCH=prbs CORNER=tt JOBS=3   # the main job: 127 PRBS7 bits at 800 Mb/s, typical corner
make check                             # the project's tests, then signoff run on every configuration in signoff/
```

The main job runs the PRBS bench at three input common modes (0.2, 1.2 and 2.2 V), each in its
own ngspice run, and prints `errors` and `bits_right` for each. One corner on one run is a
designer's check, not the row's sign-off: the rows hold at every corner and point that
`signoff run` simulates. `JOBS` sets how many runs go side by side (one core each).

Both build what they need first: `make` compiles the trim logic for ngspice's d_cosim, writes
the generated netlist and stimuli, and draws slicer_core's GDS. Tools: `signoff`, ngspice 45 with
XSPICE and d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD, Yosys and KLayout (the trim logic's flow), Python 3 with NumPy (the model; `.ci/run` installs it from PyPI when it is missing, and matplotlib draws the plots outside CI), KLayout's Python
module (the interpreter named by `PYTHON_EXE`), Magic and netgen (run by `signoff` for LVS and
extraction), GNU make, and the IHP SG13G2 kit under `PDK_ROOT`. `bash .ci/run` is what CI runs;
it prints its wall time and its CPU time at the end.

Runs outside CI, whose results are kept in the design review:

| target | what it runs |
|---|---|
| `make crossings` | each block's shortest benches and two trim samples at nine crossings of the corners' process, supply, temperature and passives (review/crossings.toml), then twelve power-up runs (three corners, both orders, 50 ns and 1 us ramps) |
| `make mc` | the trim bench on 40 mismatch samples at slow_cold |
| `make held` | the held bench on 40 mismatch samples at ss's and ff's process: each trimmed once at 27 C by the trim logic, its code held, the offset read at -40 C and 105 C with each end's supplies |
| `make steps` | the trim DAC's step and the front end's gain at seven points: each process at 27 C with 1.2/3.3 V and at its temperature ends with their supplies (review/steps.toml) |
| `make front-delay` | the front end's delay from the pins to the latch inputs at three corners, both temperature ends and three common modes, for the clock placement |
| `make model-replay` | the model bench at three corners, then the tester's trim search replayed on 100,000 parts a corner, at each corner's conditions and as in production (trimmed at 27 C, read at -40 C and 105 C) |
| `make model-params` | the model bench at tt, then the logic bench's comparator parameters (`benches/logic/comparator_params.svh`) |
| `make review` | the design review's own benches (currents, DAC step, first-stage bias, gain and bandwidth, the front end's common-mode shift on 40 samples) |

## Datasheet

`doc/datasheet.md` gives the ports, the operating conditions, the electrical characteristics
with each figure's corner, source and run, the tester's trim procedure, the area, the power-up
conditions and the long runs. The design notes (`doc/design_notes.md`) keep each design failure
with its cause and fix, and the design review's table is `doc/design_review.rst`.

## Where things are

| folder | what |
|---|---|
| circuits/ | one SPICE subcircuit a block; `trim_dac.sp` is written by `trim_dac.py` |
| layout/ | `slicer_core.py`, the klayout.db script that draws the comparator and trim DAC, and `plot.py`, which draws `doc/slicer_core_layout.png` |
| logic/ | the trim search and its control, synthesisable SystemVerilog, and the OpenROAD flow script (`flow.sh`, `flow/`) |
| benches/ | ngspice decks, the trim bench's instrument (SystemVerilog, d_cosim), the PRBS stimulus and bit check, and the trim logic's self-checking Icarus bench (`logic/`) |
| signoff/ | the sign-off configurations (`slicer.toml` for the receiver, `slicer_core.toml` for the drawn block), the locked limits (a copy) and the open items |
| model/ | the receiver's Python model, its command bench (`bench.py`), the trim replay and the datasheet's plots |
| review/ | the crossings' corners (`make crossings`), the seven points of `make steps`, and `drift_groups.py`, which reads the raw offset's drift with the kit's mismatch on one group of devices at a time |
| tests/ | tests of the measurement code and the instrument; planted faults in tests/faults |
| doc/ | the datasheet, the design notes, the design review (`design_review.rst`) and the plots |
