# Trim logic, the trim and held bench tops and their tests: Icarus builds, run from the project root.
# Included by the top Makefile; also runs alone: make -f logic/logic.mk logic
#   logic               every .vvp below
#   test-offset-probe   the instrument's test (the trim search's bench: benches/logic/run.sh)

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  ?= -g2012 -Wall

LOGIC_RTL   := logic/trim_search.sv logic/slicer_ctrl.sv
BENCH_TOP   := benches/offset_probe.sv benches/trim_top.sv
HELD_TOP    := benches/held_top.sv
PROBE_TESTS := tests/offset_probe/comparator_model.sv tests/offset_probe/offset_probe_tb.sv

LOGIC_VVP := build/logic/slicer_ctrl.vvp \
             build/bench/trim_top.vvp \
             build/bench/dac_top.vvp \
             build/bench/held_top.vvp \
             build/bench/offset_probe_test.vvp

.PHONY: logic test-offset-probe

logic: $(LOGIC_VVP)

# the product alone: elaboration check, and the root for later benches
build/logic/slicer_ctrl.vvp: $(LOGIC_RTL) logic/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s slicer_ctrl -o $@ $(LOGIC_RTL)

# run by ngspice's d_cosim: trim_top must be the only root
build/bench/trim_top.vvp: $(LOGIC_RTL) $(BENCH_TOP) logic/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s trim_top -o $@ $(LOGIC_RTL) $(BENCH_TOP)

build/bench/dac_top.vvp: benches/offset_probe.sv benches/dac_top.sv logic/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s dac_top -o $@ benches/offset_probe.sv benches/dac_top.sv

build/bench/held_top.vvp: $(LOGIC_RTL) $(HELD_TOP) logic/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s held_top -o $@ $(LOGIC_RTL) $(HELD_TOP)

build/bench/offset_probe_test.vvp: $(LOGIC_RTL) $(BENCH_TOP) $(PROBE_TESTS) logic/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s offset_probe_tb -o $@ $(LOGIC_RTL) $(BENCH_TOP) $(PROBE_TESTS)

# vvp exits 1 on a failed check ($fatal)
test-offset-probe: build/bench/offset_probe_test.vvp
	$(VVP) -n build/bench/offset_probe_test.vvp
