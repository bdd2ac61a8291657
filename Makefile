# akara-slicer: build, tests and sign-off
#   make                  the .vvp files for d_cosim, the generated netlists and stimuli, the GDS
#   make test             the project's own tests (measurement code, logic instrument)
#   make signoff          signoff run on every configuration in signoff/
#   make check            test, then signoff: what CI runs
#   make sim BENCH=prbs CORNER=tt [AT=vcm=0.2] [JOBS=2]   one bench at one corner, while designing
#   make review           the design review's own runs (see the design review)
#   make layout           build/gds/slicer_core.gds from layout/slicer_core.py (the kit's PCells)
#   make crossings        the corners' crossings and the power-up runs, outside CI [JOBS=4]
#   make mc               the trim bench on 40 mismatch samples at slow_cold, outside CI [JOBS=2]
#   make held             the held bench on 40 mismatch samples at slow_cold and fast_hot, outside CI [JOBS=2]
#   make steps            dac_step and fe_ac at each process at 27 C and at its temperature ends, outside CI [JOBS=2]
#   make front-delay      the front end's delay, pins to latch inputs, for the clock placement, outside CI [JOBS=2]
#   make model-replay     the model bench at the three corners, then the trim search replayed on
#                         100,000 parts a corner, outside CI [REPLAY_RUN=folder of an earlier run]
#   make model-params     the model bench at tt, then benches/logic/comparator_params.svh from it

PYTHON ?= python3
SIGNOFF ?= signoff
BENCH ?= prbs
CORNER ?= tt
AT ?=
JOBS ?=
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# generated files, committed: the trim DAC's netlist and the PRBS stimuli
GENERATED := circuits/trim_dac.sp benches/prbs7_800.inc benches/prbs7_1g25.inc

include logic/logic.mk

.PHONY: all test signoff check sim clean layout extract crossings mc held steps front-delay model-replay model-params review review-r1 review-r2 review-r3 review-r4 review-r5 review-cm

all: logic $(GENERATED) layout extract

circuits/trim_dac.sp: circuits/trim_dac.py
	$(PYTHON) circuits/trim_dac.py $@.tmp && mv $@.tmp $@

benches/prbs7_800.inc: benches/prbs.py
	$(PYTHON) benches/prbs.py stimulus 800e6 >$@.tmp && mv $@.tmp $@

benches/prbs7_1g25.inc: benches/prbs.py
	$(PYTHON) benches/prbs.py stimulus 1.25e9 >$@.tmp && mv $@.tmp $@

# the drawn comparator and trim DAC: a klayout.db script; the GDS is built, never committed
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	mkdir -p build/gds
	PYTHONPYCACHEPREFIX=build/pycache $(KLAYOUT_PYTHON) layout/slicer_core.py build/gds/slicer_core.gds

# slicer_core's extracted netlist with the trim DAC's fingers merged, for the receiver's benches
extract: layout
	$(SIGNOFF) extract signoff/slicer_core.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/slicer_core.spice build/extracted/slicer_core_merged.spice xdac_

test: logic
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	bash tests/offset_probe/run.sh

signoff: all
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: test signoff

sim: all
	$(SIGNOFF) sim signoff/slicer.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT)) $(if $(JOBS),-j $(JOBS))

# the crossings of the specification's ranges that the sign-off corners leave out, outside CI,
# corners in review/crossings.toml: prbs at 0.2 and 2.2 V, delay at both temperatures, cm and
# loop over their rows' supply sweeps, two trim samples; then the power-up runs (both orders, 50 ns
# and 1 us ramps). Results in
# build/crossings/<bench>/spec/table.md
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs,sf,fs

crossings: all
	$(SIGNOFF) sim review/crossings.toml prbs delay cm loop --corner $(CROSSINGS) --at vcm=0.2,2.2 \
	    $(if $(JOBS),-j $(JOBS)) --out build/crossings/short
	$(SIGNOFF) sim review/crossings.toml trim --corner $(CROSSINGS) --samples 2 \
	    $(if $(JOBS),-j $(JOBS)) --out build/crossings/trim
	$(SIGNOFF) sim review/crossings.toml powerup --corner slow_cold,fast_hot,ff_cold_high \
	    --at first=1,0 --at tramp=50n,1u \
	    $(if $(JOBS),-j $(JOBS)) --out build/crossings/powerup

# offset_cm_shift on 40 samples (seeds 1 to 40) at slow_cold, outside CI: the rows that run the
# trim bench, in build/mc/spec/table.md; each sample's figures in build/mc/spec/values.csv
mc: all
	$(SIGNOFF) sim signoff/slicer.toml trim --corner slow_cold --samples 40 $(if $(JOBS),-j $(JOBS)) --out build/mc

# offset_held and held_same_draw on 40 samples (seeds 1 to 40) at slow_cold and fast_hot (ss's and
# ff's process, trimmed at 27 C and read at both ends), outside CI: build/held/mc/spec/table.md,
# each sample's figures in build/held/mc/spec/values.csv and its run's log
held: all
	$(SIGNOFF) sim signoff/slicer.toml held --corner slow_cold,fast_hot --samples 40 $(if $(JOBS),-j $(JOBS)) --out build/held/mc

# the trim DAC's step and the front end's gain at seven points (review/steps.toml): ss at 27 and
# -40 C, tt at -40, 27 and 105 C, ff at 27 and 105 C, each end with its supplies, outside CI:
# build/steps/spec/table.md and build/steps/spec/values.csv
STEP_POINTS := tt,ttcold,tthot,ss27,slow_cold,ff27,fast_hot

steps: all
	$(SIGNOFF) sim review/steps.toml dac_step fe_ac --corner $(STEP_POINTS) $(if $(JOBS),-j $(JOBS)) --out build/steps

# the front end's delay from the pins' zero crossing to the latch inputs' (the datasheet's clock
# placement), at the three corners, both temperature ends and three common modes, outside CI:
# build/front_delay/spec/values.csv
front-delay: all
	$(SIGNOFF) sim signoff/slicer.toml front_delay --corner tt,slow_cold,fast_hot --at temp=-40,105 \
	    --at vcm=0.2,1.2,2.2 $(if $(JOBS),-j $(JOBS)) --out build/front_delay

# the trim search replayed on 100,000 parts a corner, outside CI: the model bench at the three
# corners into build/model-replay (or the fits of REPLAY_RUN, an earlier signoff sim run of it)
MODEL_CONFIG ?= signoff/slicer.toml
REPLAY_RUN ?=

model-replay:
	$(if $(REPLAY_RUN),,$(MAKE) all && $(SIGNOFF) sim $(MODEL_CONFIG) model --corner tt,slow_cold,fast_hot -j 2 --out build/model-replay)
	$(PYTHON) model/replay.py $(or $(REPLAY_RUN),build/model-replay) 100000

# the logic bench's comparator parameters from the model bench at tt (its fit in build/model-params)
model-params: all
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner tt --out build/model-params
	$(PYTHON) model/akara_slicer.py params build/model-params/spec/model/tt/model_fit.json benches/logic/comparator_params.svh

# the design review's own runs: thin wrappers of signoff sim, results in build/signoff/slicer.sim.*
review: review-r1 review-r2 review-r3 review-r4 review-r5 review-cm

review-r1: all
	$(SIGNOFF) sim signoff/slicer.toml r1_currents --corner slow_cold,fast_hot

review-r2: all
	$(SIGNOFF) sim signoff/slicer.toml dac_step --corner tt,slow_cold,fast_hot

review-r3: all
	$(SIGNOFF) sim signoff/slicer.toml first_stage_op --corner slow_cold --at vdd=1.08,1.32

review-r4: all
	$(SIGNOFF) sim signoff/slicer.toml fe_ac --corner tt --at vcm=0.2,0.45,0.7,0.95,1.2,1.45,1.7,1.95,2.2

review-r5: all
	$(SIGNOFF) sim signoff/slicer.toml fe_ac --corner tt,slow_cold,fast_hot --at vcm=0.2,1.2,2.2

# the front end's common-mode shift, estimated by .dc on 40 mismatch samples at each corner
review-cm: all
	$(SIGNOFF) sim signoff/slicer.toml cm_shift_fe --corner tt,slow_cold,fast_hot --samples 40 \
	    $(if $(JOBS),-j $(JOBS)) --out build/review-cm

clean:
	rm -rf build spec
