# VIGIL-COMP build and benches

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= /usr/bin/python3
CELLS := vigil_shift vigil_core vigil_dac vigil_bias

.PHONY: all netlists rtl layout flow test chain signoff clean

all: netlists rtl layout

# netlists
netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $*.sch
	@test -s $@

# core layout: Magic draws it, then EXTBlock goes over the rppd bodies
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(PYTHON)

layout: build/gds/vigil_core.gds

build/gds/vigil_core.gds: layout/vigil_core.tcl layout/extblock.py
	@mkdir -p build/magic $(@D)
	rm -f $@
	cd build/magic && VIGIL_GDS=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/vigil_core.tcl) > vigil_core.log 2>&1 || { tail -20 vigil_core.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# the latch's own trip point at its inputs, beside the offset bench's, at tt, slow and fast
LATCH_TRIP ?= build/latch_trip/run
.PHONY: latch-trip
latch-trip: all
	signoff sim signoff/vigil.toml offset --corner tt,slow,fast --samples 0 -j 3 --out $(LATCH_TRIP)
	$(PYTHON) benches/latch_trip.py $(LATCH_TRIP)

# controller: Yosys and the ORFS flow on its own, into build/flow
flow:
	flow/run.sh build/flow

# the datasheet's plots, from the bench folders of the last whole sign-off run
SIGNOFF_RUN ?= build/signoff/vigil/spec
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py $(SIGNOFF_RUN) doc

# tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory cosim-smoke
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/vigil_core.toml
	$(MAKE) --no-print-directory kickback-corners
	signoff run signoff/vigil.toml

# the front end's gain at the decision on a copy of the extracted core whose
# tied neutralizer fingers keep the junctions they draw, against 0.8 of the
# settled gain; outside CI since the neutralizers' tied net is DACP or DACN,
# and the noise bench measures the same ratio on signoff's netlist
JUNCTION := build/junction
.PHONY: decision-gain
decision-gain: netlists layout
	signoff extract signoff/vigil_core.toml vigil_core --to $(JUNCTION)/extracted
	$(PYTHON) layout/junction.py $(JUNCTION)/extracted/vigil_core.spice $(JUNCTION)/vigil_core.spice
	rm -rf $(JUNCTION)/run
	signoff sim signoff/vigil_junction.toml gain --corner tt,slow,fast --samples 0 -j 3 --out $(JUNCTION)/run
	$(PYTHON) benches/gain_check.py $(JUNCTION)/run 0.8

# the main job: the whole chain at the typical corner
chain: all
	signoff sim signoff/vigil.toml chain --corner tt

clean:
	rm -rf build spec

# controller: Icarus build for d_cosim
# ngspice 45 expands no variable in a .model string and lower-cases it, so the
# d_cosim card names a copy of the .vvp under a lower-case path in /tmp, one
# folder per checkout.
RTL := rtl/vigil_cal.sv
RUNTIME := /tmp/vigil_rtl/$(shell printf '%s' '$(abspath .)' | md5sum | cut -c1-12)

rtl: build/rtl/vigil_cal.vvp build/rtl/vigil_cal_dcosim.spice

build/rtl/vigil_cal.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/vigil_cal_dcosim.spice: build/rtl/vigil_cal.vvp Makefile
	@mkdir -p $(RUNTIME)
	cp build/rtl/vigil_cal.vvp $(RUNTIME)/vigil_cal.vvp
	printf '%s\n' '* Written by make rtl: the d_cosim card of cells/vigil_cal_cosim.spice' \
	  '.model vigil_cal_dcosim d_cosim simulation="ivlng"' \
	  '+ sim_args=["$(RUNTIME)/vigil_cal.vvp"] delay=10p' > $@

# the controller testbench's parameters: the model bench at tt, slow and fast on
# the drawn core, written into tests/cases/logic as one file a corner
LOGIC_PARAMS := build/logic_params
LOGIC_PARAMS_JOBS ?= 2
LOGIC_PARAMS_SIM = signoff sim signoff/vigil.toml model --corner tt,slow,fast --samples 0 \
  -j $(LOGIC_PARAMS_JOBS) --out $(LOGIC_PARAMS)/model

.PHONY: logic-params
logic-params: all
	@mkdir -p $(LOGIC_PARAMS)
	$(PYTHON) -c 'from vigil.sweeps import revision; print(revision())' > $(LOGIC_PARAMS)/source.txt
	$(LOGIC_PARAMS_SIM) > $(LOGIC_PARAMS)/model.log
	$(PYTHON) -m vigil.logic_params --model-run $(LOGIC_PARAMS)/model --command "$(strip $(LOGIC_PARAMS_SIM))" \
	  --source-file $(LOGIC_PARAMS)/source.txt --out tests/cases/logic

# the controller's own testbench around the model, and its reset test
.PHONY: logic reset-test
logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

reset-test:
	@mkdir -p build/reset
	SIGNOFF_DIR=build/reset $(PYTHON) benches/reset.py

# sweeps on the model, by hand and outside CI, each writing doc/sweeps/NAME.md.
# The corners' parameters come from the model bench; SWEEP_SOURCE=case runs the
# sweeps on the testbench's typical figures instead. The offset derivation runs
# on the model bench's drawn core and corners either way.
SWEEPS := build/sweeps
SWEEP_SOURCE ?= model
SWEEP_DRAWS ?= 10000
SWEEP_JOBS ?= 3
SWEEP_RUN = $(PYTHON) -m vigil.sweeps --draws $(SWEEP_DRAWS) --jobs $(SWEEP_JOBS) --work $(SWEEPS)
SWEEP_MODEL := sweep-model
ifeq ($(SWEEP_SOURCE),case)
SWEEP_PARAMS := --case tests/cases/logic/typical_params.txt --model-run $(SWEEPS)/model
else
SWEEP_PARAMS := --model-run $(SWEEPS)/model
endif

.PHONY: sweeps sweep-model sweep-calibration sweep-offset sweep-dnl
sweeps: sweep-calibration sweep-offset sweep-dnl

sweep-model:
	signoff sim signoff/vigil.toml model --corner tt,slow,fast --samples 0 -j $(SWEEP_JOBS) --out $(SWEEPS)/model

sweep-calibration: $(SWEEP_MODEL)
	$(SWEEP_RUN) calibration $(SWEEP_PARAMS) --out doc/sweeps/calibration.md

sweep-offset: $(SWEEP_MODEL)
	$(SWEEP_RUN) offset $(SWEEP_PARAMS) --out doc/sweeps/offset.md

sweep-dnl:
	$(SWEEP_RUN) dnl --out doc/sweeps/dnl.md

# calibration yield: the offset and trim benches' mismatch samples at the
# sign-off corners and two hot crossings, by hand and outside CI. The report
# is written before the target fails on a margin that is not positive.
YIELD := build/yield
YIELD_CONFIG ?= signoff/vigil_crossings.toml
YIELD_CASES ?= tt,slow,fast,ss_hot,ff_low
YIELD_SAMPLES ?= 8
YIELD_JOBS ?= 3
YIELD_REPORT ?= doc/sweeps/calibration_yield.md
YIELD_SIM = signoff sim $(YIELD_CONFIG) offset trim --corner $(YIELD_CASES) --samples $(YIELD_SAMPLES) \
  -j $(YIELD_JOBS) --out $(YIELD)/run

.PHONY: yield
yield: all
	@mkdir -p $(YIELD)
	$(PYTHON) -c 'from vigil.calibration_yield import revision; print(revision())' > $(YIELD)/source.txt
	$(YIELD_SIM) > $(YIELD)/run.log
	$(PYTHON) -m vigil.calibration_yield --run $(YIELD)/run --cases $(YIELD_CASES) --samples $(YIELD_SAMPLES) \
	  --command "$(strip $(YIELD_SIM))" --source-file $(YIELD)/source.txt --out $(YIELD_REPORT)

# the model's untrimmed offset sigma against the offset bench's samples on the
# drawn core at tt, slow and fast, by hand and outside CI. The report is written
# before the target fails on a corner where the model misses by more than 20 %.
# OFFSET_SIGMA_RUN=keep reuses the offset run in $(OFFSET_SIGMA)/run and its
# front-end nulls, whose revision the report names beside its own. The nulls
# split each sample into front end and latch, at OFFSET_SIGMA_NULLS samples a
# corner, for a second comparison beside the plain one.
OFFSET_SIGMA := build/offset_sigma
OFFSET_SIGMA_SAMPLES ?= 32
OFFSET_SIGMA_JOBS ?= 2
OFFSET_SIGMA_RUN ?= new
OFFSET_SIGMA_NULLS ?= 200
OFFSET_SIGMA_REPORT ?= doc/sweeps/offset_sigma.md
OFFSET_SIGMA_SIM = signoff sim signoff/vigil.toml offset --corner tt,slow,fast --samples $(OFFSET_SIGMA_SAMPLES) \
  -j $(OFFSET_SIGMA_JOBS) --out $(OFFSET_SIGMA)/run
OFFSET_SIGMA_MODEL = signoff sim signoff/vigil.toml model --corner tt,slow,fast --samples 0 \
  -j $(OFFSET_SIGMA_JOBS) --out $(OFFSET_SIGMA)/model

.PHONY: offset-sigma
offset-sigma: all
	@mkdir -p $(OFFSET_SIGMA)
ifneq ($(OFFSET_SIGMA_RUN),keep)
	rm -rf $(OFFSET_SIGMA)/run
	$(PYTHON) -c 'from vigil.sweeps import revision; print(revision())' > $(OFFSET_SIGMA)/source.txt
	$(OFFSET_SIGMA_SIM) > $(OFFSET_SIGMA)/run.log
	for corner in tt slow fast; do \
	  $(PYTHON) benches/front_end_null.py $(OFFSET_SIGMA)/run $$corner 1 $(OFFSET_SIGMA_NULLS) $(OFFSET_SIGMA_JOBS) || exit 1; \
	done > $(OFFSET_SIGMA)/nulls.txt
endif
	rm -rf $(OFFSET_SIGMA)/model
	$(OFFSET_SIGMA_MODEL) > $(OFFSET_SIGMA)/model.log
	$(PYTHON) -m vigil.offset_sigma --run $(OFFSET_SIGMA)/run --command "$(strip $(OFFSET_SIGMA_SIM))" \
	  --source-file $(OFFSET_SIGMA)/source.txt --model-run $(OFFSET_SIGMA)/model \
	  --model-command "$(strip $(OFFSET_SIGMA_MODEL))" --nulls $(OFFSET_SIGMA)/nulls.txt \
	  --jobs $(OFFSET_SIGMA_JOBS) --work $(OFFSET_SIGMA)/sweep --out $(OFFSET_SIGMA_REPORT)

# supply current of each block at tt, no mismatch, by hand and outside CI
.PHONY: power-split
power-split: all
	signoff sim signoff/vigil_power.toml power_split --corner tt --samples 0 --out build/power_split

# power over mismatch: the chain at tt on CI's four samples and on eight of
# another seed, by hand and outside CI. The report is written before the target
# fails on a sample above the power_margin row or on a chain run that failed.
POWER_SPREAD := build/power_spread
POWER_SEED ?= 1
POWER_JOBS ?= 3
POWER_REPORT ?= doc/notes/power_spread_runs.md
POWER_CI = signoff sim signoff/vigil.toml chain --corner tt -j $(POWER_JOBS) --out $(POWER_SPREAD)/ci
POWER_SEEDED = signoff sim signoff/vigil.toml chain --corner tt --samples 8 --seed $(POWER_SEED) \
  -j $(POWER_JOBS) --out $(POWER_SPREAD)/seeded

.PHONY: power-spread
power-spread: all
	@mkdir -p $(POWER_SPREAD)
	$(PYTHON) -c 'from vigil.sweeps import revision; print(revision())' > $(POWER_SPREAD)/source.txt
	$(POWER_CI) > $(POWER_SPREAD)/ci.log 2>&1; echo $$? > $(POWER_SPREAD)/ci.status
	$(POWER_SEEDED) > $(POWER_SPREAD)/seeded.log 2>&1; echo $$? > $(POWER_SPREAD)/seeded.status
	$(PYTHON) -m vigil.power_spread --source-file $(POWER_SPREAD)/source.txt \
	  --set 0 4 $(POWER_SPREAD)/ci "$(strip $(POWER_CI))" \
	  --set $(POWER_SEED) 8 $(POWER_SPREAD)/seeded "$(strip $(POWER_SEEDED))" --out $(POWER_REPORT)
	@for run in ci seeded; do \
	  test "$$(cat $(POWER_SPREAD)/$$run.status)" = 0 || { echo "power-spread: $(POWER_SPREAD)/$$run.log ended in failure"; exit 1; }; \
	done

# trip point after a clock pause over mismatch: the pause bench at tt on eight
# samples and at slow and fast on four, by hand and outside CI. The report is
# written before the target fails on a sample above the pause_shift row or on a
# run that failed.
PAUSE_SPREAD := build/pause_spread
PAUSE_JOBS ?= 3
PAUSE_REPORT ?= doc/notes/pause_spread_runs.md
PAUSE_TT = signoff sim signoff/vigil.toml pause --corner tt --samples 8 -j $(PAUSE_JOBS) --out $(PAUSE_SPREAD)/tt
PAUSE_CORNERS = signoff sim signoff/vigil.toml pause --corner slow,fast --samples 4 -j $(PAUSE_JOBS) \
  --out $(PAUSE_SPREAD)/corners

.PHONY: pause-spread
pause-spread: all
	@mkdir -p $(PAUSE_SPREAD)
	$(PYTHON) -c 'from vigil.sweeps import revision; print(revision())' > $(PAUSE_SPREAD)/source.txt
	$(PAUSE_TT) > $(PAUSE_SPREAD)/tt.log 2>&1; echo $$? > $(PAUSE_SPREAD)/tt.status
	$(PAUSE_CORNERS) > $(PAUSE_SPREAD)/corners.log 2>&1; echo $$? > $(PAUSE_SPREAD)/corners.status
	$(PYTHON) -m vigil.pause_spread --source-file $(PAUSE_SPREAD)/source.txt \
	  --set tt 8 $(PAUSE_SPREAD)/tt "$(strip $(PAUSE_TT))" \
	  --set slow 4 $(PAUSE_SPREAD)/corners "$(strip $(PAUSE_CORNERS))" \
	  --set fast 4 $(PAUSE_SPREAD)/corners "$(strip $(PAUSE_CORNERS))" --out $(PAUSE_REPORT)
	@for run in tt corners; do \
	  test "$$(cat $(PAUSE_SPREAD)/$$run.status)" = 0 || { echo "pause-spread: $(PAUSE_SPREAD)/$$run.log ended in failure"; exit 1; }; \
	done

# the controller under d_cosim on the kit's clock gate, at a negative and a
# positive trip point; the kit's start-up file loads its models
KIT_SPICE := PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
.PHONY: cosim-smoke
cosim-smoke: rtl
	@mkdir -p build/cosim_smoke
	$(KIT_SPICE) timeout 300 ngspice -b benches/cosim_smoke.sp > build/cosim_smoke/negative.log 2>&1
	$(KIT_SPICE) timeout 300 ngspice -D vtrip_mv=17.2 -b benches/cosim_smoke.sp > build/cosim_smoke/positive.log 2>&1
	@grep -h -E '^(trip_point_mv|cal_cycles|cal_cycles_after_done|gated_last_pulse_ns|trim_sign|trim_code|expected_trim_code|done|cosim_smoke) =' \
	  build/cosim_smoke/negative.log build/cosim_smoke/positive.log

# the kickback row at each process with both ends of the supply and of the
# temperature (kickback_supply_temp of signoff/vigil_crossings.toml), in CI;
# slow and fast run in the sign-off itself
KICKBACK_CORNERS := tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot,ss_hot,ss_high_cold,ss_high_hot,ff_low_cold,ff_low,ff_cold
KICKBACK_JOBS ?= 4
.PHONY: kickback-corners
kickback-corners: all
	signoff sim signoff/vigil_crossings.toml kickback --samples 0 --corner $(KICKBACK_CORNERS) \
	  -j $(KICKBACK_JOBS) --out build/kickback_corners

# crossings: the front end's shortest benches and the block decks at the cases
# between the sign-off corners, by hand and outside CI; the overload bench at
# ff 1.32 V -40 C, where the equalizer opens earliest
CROSSINGS := build/crossings
CROSSING_CASES := ff_low,ss_hot,ss_bcs,ff_wcs
OVERLOAD_CASES := ff_cold
CROSSING_JOBS ?= 4
BLOCK_DECKS := dac_ss dac_ff_low dac_ss_hot dac_ss_bcs dac_ff_wcs bias_ss bias_ff_low bias_ss_hot

.PHONY: crossings
crossings: all
	@mkdir -p $(CROSSINGS)
	signoff sim signoff/vigil_crossings.toml kickback decision noise trim --samples 0 \
	  --corner $(CROSSING_CASES) -j $(CROSSING_JOBS) --out $(CROSSINGS)/front_end > $(CROSSINGS)/front_end.log
	signoff sim signoff/vigil_crossings.toml overload --samples 0 --corner $(OVERLOAD_CASES) \
	  --out $(CROSSINGS)/overload > $(CROSSINGS)/overload.log 2>&1; echo $$? > $(CROSSINGS)/overload.status
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	  'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi' \
	  'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi' \
	  'setcs sourcepath = ( $$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models )' > benches/blocks/.spiceinit
	cd benches/blocks && printf '%s\n' $(BLOCK_DECKS) | xargs -P $(CROSSING_JOBS) -I{} \
	  sh -c 'ngspice -b {}.sp > ../../$(CROSSINGS)/{}.log 2>&1'
	@grep -h -E '^(kickback|decision|noise|trim) ' $(CROSSINGS)/front_end.log | cut -c1-200
	@grep -h -E '^overload ' $(CROSSINGS)/overload.log | cut -c1-300
	@grep -H -E '^(settle_max_ns|settled_within_12ns|lsb_mv|full_scale_pos_mv|v_dump_full|v_bus_full|v_bit6_on) =' $(CROSSINGS)/dac_*.log
	@grep -H -E '^(ib_shift_ua|ib_pre_ua|ib_aux_ua|ib_dac_ua|ib_pre_change_pct|supply_ua) =' $(CROSSINGS)/bias_*.log
	@test "$$(cat $(CROSSINGS)/overload.status)" = 0 || { echo "crossings: $(CROSSINGS)/overload.log ended in failure"; exit 1; }
