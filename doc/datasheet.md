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
| fuse_code[4:0], fuse_valid | in | the fused code; fuse_valid high drives it to the DAC and blocks the search |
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

The clock samples at mid-eye: the front end delays the data by about 470 ps at tt (560 ps at
slow_cold and 105 C), so the rising CLK edge should come that much after the middle of the bit
at the pins.

## Electrical characteristics

@@ELECTRICAL@@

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
   receiver's noise (about 0.2 mV rms) is more than ten times smaller than the margin, so a part
   that fails either read has an offset beyond +-3 mV. Reject it.

The Python model replays this procedure (see below).

## Area

The drawn core, slicer_core (the latch, its trim DAC, substrate ties and guard ring), is
3480 um2 in sign-off (`signoff run signoff/slicer_core.toml`, cell area from the layout built by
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
chip's standard cells; its cell area is in the flow's report (@@FLOWAREA@@).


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

@@PUTABLE@@


## Long runs

@@LONGRUNS@@

## Plots

Each plot's generator is committed beside the figures it draws. The model plots come from
`model/plots.py` on the fits of one run of the model bench at the three corners
(@@MODELRUN@@); the others name their own run.

| plot | generator | what it shows |
|---|---|---|
| ![offset against code](model_offset_code.png) | `model/plots.py` | threshold at the pins against trim code at three corners: the transistors' readings and the model's line |
| ![delay against overdrive](model_delay.png) | `model/plots.py` | clock-to-output delay against overdrive at the pins, both edges: transistors and the fitted model |
| ![BER against amplitude](model_ber.png) | `model/plots.py` | the bit error rate that the model predicts against input amplitude, 800 Mb/s, mid-eye |
| ![PRBS at the latch](prbs_latch.png) | `benches/plot_prbs.py` | LSP - LSN of the PRBS bench, tt, 1.2 V, with the rising clock edges (extracted slicer_core) |
| ![layout](slicer_core_layout.png) | `layout/plot.py` | the drawn slicer_core |

