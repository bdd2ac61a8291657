# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix that
went into the circuit, the bench or the flow. Figures are from schematic runs with the kit's
models at the corner named, made while designing: single runs of the project's benches, or
small decks outside the project (a DC offset deck with one device changed, an operating-point
sweep of the front end). The figures of the design as committed are in the README's table and
in docs/design-review.md, each with its run.

## Front end

**The PMOS pair went into triode at 0.2 V common mode.** With hv NMOS fold mirrors the fold
nodes FA/FB sat near 1.0 V, above the 0.9 V that a PMOS with its gate at 0.2 V tolerates, and
the low-CM gain fell. The fold mirrors are now sg13_lv NMOS (FA/FB near 0.5 V), with hv NMOS
cascodes between them and the outputs, so no lv junction sees the output swing and the
mirrors' capacitance stays off the output node.

**A shared load resistor alone left the sinks no range over VDDH.** The preamp outputs sit
near 1.8 V (latch common mode plus the follower's V_GS), so with rppd loads alone the drop of
1.2 to 1.8 V moves with VDDH, R corner and V_GS by about a third, and the CMC sinks fell to
zero at slow_cold with VDDH at 3.0 V. An hv PMOS source from IBIAS now feeds the common node of
the two load resistors with most of the load current, and an rppd of 4.1 kohm beside it keeps
the output common mode resistive for the loop. The sinks carry 21 to 58 uA at slow_cold and
130 to 167 uA at fast_hot over the whole input range (run r1_currents), never near zero.

**VSWN rose above VSWP at slow_cold.** With 0.55 V and 0.5 V of offset over the switch
replicas, VSWN was 1.45 V and VSWP 1.32 V at ss, -40 C and VDDH 3.0 V, which leaves a band of
input common mode where both pairs are switched off. The offsets are now 0.4 V and 0.35 V:
VSWN 1.27 V and VSWP 1.52 V there.

**The fold mirrors went into triode at fast_hot when the cascodes took VSWN.** Lowering VSWN
took the cascode sources down to 0.17 V, and the low-CM gain fell to 2.2 at fast_hot. The
cascodes now have their own bias VCAS, a replica of a cascode at its current density plus
0.35 V, so FC1/FC2 sit near 0.35 V at every corner. This adds the port VCAS to preamp and
pa_bias.

**The kit's length mismatch dominated the common-mode shift.** The first 8-sample trim run at tt
gave shifts up to 12.7 mV against the 10 mV limit, about three times the estimate from the
pairs' areas. The kit draws a 3 nm length mismatch for every device, whatever its area, and at
L = 0.45 um the hv threshold's roll-off turns it into 2.4 mV of pair offset a sigma (a DC offset
deck with one device's length moved by 3 nm). Making the pairs wider does nothing for it. At
L = 0.6 um the NMOS pair's figure is 0.7 mV, and at 0.8 um the PMOS pair's 0.66 mV; the pairs are
now 130/0.6 and 560/0.8 um, and the worst shift over 24 samples is 6.4 mV.

**The common-mode loop had 52 degrees of margin.** With 1.35 pF at CMC the unity gain was near
50 MHz and the second pole, the output common mode through the load supply, sits near 60 MHz.
3.75 pF brings the worst margin over supplies, corners and common mode to 62.0 degrees
(cm_loop_pm in the CI run named in the README).

## Latch side

The comparator and trim DAC went through several failures of their own before the first cut:

- Clocked long-L DAC sinks: their channel charge, about ten times the current times the
  integration time, kicked BTRIM by 50 to 90 mV and made the DAC non-linear and at times
  backwards. The sinks now stay on and go to a VDDL dump while CLK is low; only PMOS switches
  move at the clock edges.
- Steered switch capacitance outweighed the sub-uA unit current, so the DAC acted backwards.
  Every cell has a twin without current steered the other way.
- An NMOS reset pull-down overlapping the CLK switch shorted FN/FP; the dump architecture
  removed it.
- The search unit was first sized as a quarter unit; moving a quarter unit from FN to FP
  shifts the trip point by a quarter step, not half. It is a half unit (narrower device).
- Without the crossed series switches the first stage did not regenerate (t_cq near 400 ps).
- OUTP overshot VDDL by 100 mV at fast_hot through the CLKB edge; the local CLKB inverter has
  a weak pull-up.
- Offset sigma at the latch inputs was 33 mV with 1 um intermediate devices, and near 10 mV
  with 2 um ones in an 8-sample run of the comparator alone. They are now 3 um.

**The trim DAC's units cost as much simulation time as the rest of the receiver.** Each unit
was its own instance (136 in the DAC); a cm run at tt took 49 s with the first DAC and 22 s with
no DAC at all. The units of a bit are now one device of 2^k fingers of the unit's width: the
kit's model scales each finger as a unit (the current agrees with 2^k separate units to five
digits at tt), and the bit keeps the mismatch of 2^k units. circuits/trim_dac.py writes the
netlist, 84 instances.

**t_cq was 643 ps at ss, 105 C, VDDL 1.08 V and 0.2 V common mode,** against the 500 ps limit.
The NOR SR latch's reset path ran through three gates, one of them a stacked PMOS rise
(220 ps there), and the comparator's latch was small. srbuf now pulls DEC down straight from
OUTN and up through one inverter from OUTP, with a keeper; the comparator's latch devices are
twice as wide and its intermediate devices 3 um.

**A weak keeper left DEC between the rails.** With a keeper of 0.2/0.5 um devices, a decision
that resolved late left DEC half set, and the keeper took longer than the reset phase to restore
it: the DAC bench's instrument read DEC as unknown at tt and flagged the result. The keeper is now
0.4 and 0.8 um wide at minimum length, a fifth of the drivers.

## Benches and tools

**The clock sampled before mid-eye.** The benches first clocked 250 ps after the middle of each
bit at the pins, a guess at the front end's delay. The delay deck measures 471 ps from the pins'
zero crossing to the latch inputs' at tt (561 ps at ss and 105 C), so the clock came when the
latch input had settled to 31 % at ss and 105 C, and t_cq read 1.6 ns there (a decision one
cycle late). The clock now waits 470 ps, the typical delay.

**The trim bench's flags did nothing.** In ngspice's control language `>` redirects output to a
file, so `let bad = (flag > top/2)` wrote a file and left bad undefined; the `if` then took the
branch that prints the figure. Comparisons are written `gt`. tests/test_trim_figures.py runs the
figures on a record with known results, flags included.

**ngspice ran every transient twice.** In batch mode a deck with both a .control block and dot
.meas lines runs its analysis again after the control block, and the second pass printed the
param measures as failed, so every figure came out once as a number and once as nan. Decks
now use dot commands only (delay, cm) or control-language measures only (prbs, trim, loop).

**d_cosim's outputs came 1 ns late.** d_cosim's own delay parameter defaults to 1 ns and is
added to every Verilog event; the bridges' delays had nothing to do with it. The model line
sets delay=10p.

**The bridges cut trtol to 1.** Any XSPICE device makes ngspice reduce trtol from 7 to 1 for the
whole circuit. The trim and DAC decks set xtrtol=7; the DAC bench gave the same step
(1.596 against 1.597 mV) and range either way at tt.

**Icarus.** It rejects unpacked array parameters (the instrument's common-mode steps are a
function instead), and its $isunknown is wrong on a concatenation (use a reduction XOR
compared with x).
