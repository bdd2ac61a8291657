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
run on commit de39adc in a clean clone with an empty HOME (29 min 33 s of wall time on 8 cores,
207 min 52 s of CPU). slicer_core (the comparator and trim DAC) is its extracted netlist in every
bench: Magic's extraction of the drawn layout, capacitance only, with the trim DAC's fingers
merged (layout/merge_fingers.py). The other blocks are schematics with estimated wire loads.
The table's status reads "on the schematic" all the same; the run's netlists folder shows
slicer_core as the extracted netlist and the other blocks as schematics. "Where" is the corner and condition of
the worst value; each row's values are in that run's `spec/values.csv`. The run ended SIGNOFF
OPEN: every row that has a bench is met, and the model, the logic bench and the flow are on the
open list. The last two rows are the project's own. `signoff run signoff/slicer_core.toml` in
the same run ended SIGNOFF PASS: DRC clean in the kit's deck, LVS matched, 3480 um2, and t_cq
of slicer_core alone at 20 mV 301.5 ps worst (slow_cold, 105 C; limit 500 ps) on Magic's own
extraction.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bit errors, 127 PRBS7 bits at 800 Mb/s, +-50 mV at the pins, typical corner | at most 0 | 0 | bits | tt vcm=0.2 | 0 | 0 | met on the schematic |
| bit errors, 127 PRBS7 bits at 800 Mb/s, +-50 mV at the pins, every corner, extracted comparator | at most 0 | 0 | bits | tt vcm=0.2 | 0 | 0 | met on the schematic |
| input offset after the trim search, 1.2 V common mode, 8 mismatch samples per corner | at least -3, at most 3 | -0.45291 | mV | fast_hot sample 5 | -0.45291 | 0.42193 | met on the schematic |
| offset shift after trim over 0.2 to 2.2 V common mode, same samples | at most 10 | 3.446 | mV | slow_cold sample 7 | 0.37963 | 3.446 | met on the schematic |
| clock-to-output delay at 20 mV input, extracted comparator | at most 500 | 387.71 | ps | slow_cold temp=105 vcm=0.2 | 169.18 | 387.71 | met on the schematic |
| front-end noise 1 kHz to 2 GHz, input-referred by midband gain, estimated from .noise | at most 1000 | 179.09 | uV | fast_hot vcm=0.2 | 87.843 | 179.09 | met on the schematic |
| power from VDDH and VDDL at 800 Mb/s, typical corner | at most 12 | 7.6951 | mW | tt vcm=0.2 | 5.6441 | 7.6951 | met on the schematic |
| latch input common mode at every supply and input common mode | at least 0.6, at most 0.9 | 0.84605 | V | slow_cold vcm=1.2 vdd=1.32 vddh=3.6 | 0.68995 | 0.84605 | met on the schematic |
| phase margin of the common-mode feedback loop at every supply and input common mode | at least 45 | 62.867 | deg | slow_cold vcm=0.2 vdd=1.08 vddh=3.6 | 62.867 | 96.187 | met on the schematic |
| model delay against transistors at 5, 20 and 100 mV overdrive | at most 20 |  | % |  |  |  | not measured |
| failures of the self-checking bench of the trim search, Icarus | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the trim search's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| setup and hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| bit errors, 127 PRBS7 bits at 1.25 Gb/s, +-50 mV, every corner | at most 0 | 0 | bits | tt vcm=0.2 | 0 | 0 | met on the schematic (stretch) |
| offset sigma before trim, 1.2 V common mode | at most 8 | 4.1496 | mV | fast_hot, sigma of 8 samples | 1.6881 | 4.1496 | met on the schematic (stretch) |
| trim search half step at the pins, in steps, 1.2 V common mode | at least 0.25, at most 0.75 | 0.66476 | steps | slow_cold | 0.34612 | 0.66476 | met on the schematic |
| width of the band where the decision depends on history, slow ramp up and down, 1.2 V common mode | at most 0.2 | 0.023101 | mV | slow_cold | 0 | 0.023101 | met on the schematic |

The CPU time is over the 150 core-minute budget of CI: the 24 trim runs on the extracted
comparator take most of it. This is open.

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
XSPICE and d_cosim, Icarus Verilog 13, Python 3 (standard library only), KLayout's Python
module (the interpreter named by `PYTHON_EXE`), Magic and netgen (run by `signoff` for LVS and
extraction), GNU make, and the IHP SG13G2 kit under `PDK_ROOT`. `bash .ci/run` is what CI runs;
it prints its wall time and its CPU time at the end.

Runs outside CI, whose results are kept in the design review:

| target | what it runs |
|---|---|
| `make crossings` | each block's shortest benches at nine crossings of the corners' process, supply, temperature and passives (review/crossings.toml), then four power-up runs |
| `make mc` | the trim bench on 40 mismatch samples at slow_cold |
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
| review/ | the crossings' corners, for `make crossings` |
| tests/ | tests of the measurement code and the instrument; planted faults in tests/faults |
| doc/ | the datasheet, the design notes, the design review (`design_review.rst`) and the plots |
