# elvquad build, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the sign-off's configuration with the benches that run outside CI added
DESIGNER := benches/designer.toml
# Half the cores, two at least: several benches run more than one ngspice, and more processes than
# cores cost CPU time
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 4 ? n / 2 : 2 )))
VA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/model/%.osdi,$(VA))

.PHONY: setup build test check signoff datasheet sizing model-loop model-loop-preset-off loop-preset-off ilfd-real-ring mismatch mismatch-converters loop-debug model-debug model-divider ilfd-drift ilfd-bypass ilfd-whole-converters lock-cells contributions contributions-short dac-steps gm-ratio noise-debug noise-plot vco-debug startup-spur startup-debug startup-sweep preset-levels flow flow-debug wire-loads crossings layout-sweeps wire-table crossings-table

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

test: setup build
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, then the whole sign-off of every configuration
check: test
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done
	cat signoff/pending

# the main job: sign-off, then the results table and plots from its figures
signoff: setup build
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

datasheet: signoff
	$(PYTHON) tools/results_table.py build/signoff/elvquad/spec/table.md README.md
	$(PYTHON) tools/corner_table.py signoff/elvquad.toml build/signoff/elvquad/spec/values.csv \
		"the sign-off run of commit $$(git rev-parse --short HEAD)" doc/results.rst
	$(PYTHON) tools/plots.py

# behavioural loop at typical, from the searched preset and 2 mV off it
model-loop: build
	$(PYTHON) -m model.run_loop --folder build/model/loop

model-loop-preset-off: build
	$(PYTHON) -m model.run_loop --folder build/model/loop-preset-off --preset-offset-mv 2

# the transistor loop with its preset 2 mV off (a design-review run, outside CI)
loop-preset-off:
	ELVQUAD_PRESET_OFFSET_MV=2 signoff sim signoff/elvquad.toml loop --corner tt --out build/signoff/loop-preset-off

# a short transistor loop (70 ns) for debugging, outside CI
loop-debug:
	ELVQUAD_LOOP_DEBUG=1 signoff sim signoff/elvquad.toml loop --corner tt --out build/signoff/loop-debug

# the model bench's fits and linear loop at the 400 MHz end alone, for debugging, outside CI
model-debug:
	ELVQUAD_MODEL_DEBUG=1 signoff sim signoff/elvquad.toml model --corner tt --at temp=25 --out build/signoff/model-debug

# the model bench at typical with the divider's fit added (trim and both edges to 50 MHz), outside CI
model-divider:
	ELVQUAD_FIT_DIVIDER=1 signoff sim signoff/elvquad.toml model --corner tt --at temp=25 --out build/signoff/model-divider

# the divider on the regulated ring near both lock edges, against the sine stand-in (outside CI)
ilfd-real-ring:
	signoff sim $(DESIGNER) ilfd_ring --corner tt --out build/signoff/ilfd-real-ring

# the sign-off's thirty mismatch seeds alone, for a designer's rerun
mismatch:
	signoff sim signoff/elvquad.toml mismatch --corner tt --out build/signoff/mismatch

# the same seeds with offsets on the quadrature buffers only (outside CI)
mismatch-converters:
	ELVQUAD_CONVERTERS_ONLY=1 signoff sim signoff/elvquad.toml mismatch --corner tt --out build/signoff/mismatch-converters

# The contribution table at tt and 6.4 GHz: each device at +1 sigma alone with the trim code held,
# its signed move of every phase spacing and duty from the nominal run at that code, and the root sum
# of squares by group (core with buffer and DAC, converters) and in total. The table is also written
# to contributions.csv in the run folder. ELVQUAD_JOBS sets the parallel runs (half the cores by
# default), and ELVQUAD_CONTRIBUTIONS_DEVICES limits the devices (for example ilfd.NMtail,qbuf_i).
# A device whose run fails is listed with its reason and fails the target at its end, where the
# table's status gives the verdict.
# The long form covers ilfd, injbuf, trimdac and both converter copies (68 devices) at the placed code
# and two codes either side: 345 phases runs of about 17.5 s, about 105 CPU-minutes with the trim.
# The reference mirror (bias), which the mismatch bench also draws offsets for, is left out.
contributions:
	ELVQUAD_CONTRIBUTIONS=long signoff sim $(DESIGNER) contributions --corner tt --out build/signoff/contributions || true
	$(PYTHON) -m benches.contributions build/signoff/contributions/spec/contributions/tt

# The designer's loop: ilfd and injbuf (19 devices) at the placed code only, 20 phases runs and the
# trim, about 8 CPU-minutes. It leaves out the DAC, whose devices move the window more than the
# phases at a held code, the converters, and the codes either side of the placed one.
contributions-short:
	ELVQUAD_CONTRIBUTIONS=short signoff sim $(DESIGNER) contributions --corner tt --out build/signoff/contributions-short || true
	$(PYTHON) -m benches.contributions build/signoff/contributions-short/spec/contributions/tt

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py
	$(PYTHON) sizing/ring_spread.py
	$(PYTHON) sizing/tap_spacing.py

# the divider's edges with the trim held and the temperature moved to the range's far end, at every
# corner (the stretch rows ilfd_drift_low and ilfd_drift_high, outside CI)
ilfd-drift:
	for corner in tt ss ff; do ELVQUAD_DRIFT=1 signoff sim signoff/elvquad.toml ilfd --corner $$corner --out build/signoff/ilfd-drift-$$corner || exit 1; done

# The ilfd bench with BYPASS_FF on vb in place of the DAC's 500 fF, at the corner where vb's ripple is
# largest, against the same bench with the bypass as drawn (outside CI). 20 pF nulls the ripple.
BYPASS_CORNER ?= ff
BYPASS_FF ?= 20000
ilfd-bypass:
	ELVQUAD_VB_BYPASS_FF=$(BYPASS_FF) signoff sim signoff/elvquad.toml ilfd --corner $(BYPASS_CORNER) \
		--out build/signoff/ilfd-bypass-$(BYPASS_CORNER)-$(BYPASS_FF)

# the divider bench at typical with the whole converters in its lock tests, against the input stages
# that every bench's lock tests load it with (outside CI)
ilfd-whole-converters:
	ELVQUAD_WHOLE_CONVERTERS=1 signoff sim signoff/elvquad.toml ilfd --corner tt --out build/signoff/ilfd-whole-converters

# the trims' lock decisions on the conducting cells against the whole cells at LOCK_CELLS_CORNER, with
# two mismatch seeds at tt (outside CI, 6.4 CPU-minutes at ff)
LOCK_CELLS_CORNER ?= tt
lock-cells:
	signoff sim $(DESIGNER) lock_cells --corner $(LOCK_CELLS_CORNER) --out build/signoff/lock-cells-$(LOCK_CELLS_CORNER)

# the trim DAC's smallest step over the mismatch bench's seeds and its tail current per code against
# the binary DAC of commit d423e13, from operating points at tt, ss and ff (outside CI)
dac-steps:
	$(PYTHON) sizing/dac_steps.py

# the divider core's G'm/Gm at every code at tt, ss and ff into sizing/tables/gm_ratio.csv, from
# operating points with the tail on (outside CI, about 96 operating points)
gm-ratio:
	$(PYTHON) sizing/gm_ratio.py

# the vco bench with bands 0 and 7 alone at tt, for debugging (outside CI). It measures no overlap, so
# signoff sim reports the overlap rows unmeasured and exits 1.
vco-debug:
	ELVQUAD_VCO_DEBUG=1 signoff sim signoff/elvquad.toml vco --corner tt --at temp=25 --out build/signoff/vco-debug

# the noise bench with 24 kicks and 8 bias points, for debugging (outside CI)
noise-debug:
	ELVQUAD_NOISE_DEBUG=1 signoff sim signoff/elvquad.toml noise --corner tt --out build/signoff/noise-debug

# phase noise by source from a noise bench's run folder, drawn into that folder
NOISE_RUN ?= build/signoff/noise-tt/spec/noise/tt
noise-plot:
	$(PYTHON) -m tools.noise_plot $(NOISE_RUN) $(NOISE_RUN)/phase_noise.png

# the startup bench at tt on the first cut with the pfdcp bench's worst pump mismatch, which gives the
# locked loop a reference spur (outside CI)
startup-spur:
	ELVQUAD_PARAMETERS=tests/cases/startup_pump.toml signoff sim signoff/elvquad.toml startup --corner tt --at temp=25 --out build/signoff/startup-spur

# the 400 MHz cold start alone at tt, with no move fitted, about 4 CPU-minutes (outside CI); with
# ELVQUAD_PARAMETERS set to an earlier run's fitted.toml it skips the fits and takes about 0.3
startup-debug:
	ELVQUAD_STARTUP_DEBUG=1 signoff sim signoff/elvquad.toml startup --corner tt --at temp=25 --out build/signoff/startup-debug

# Cold starts alone at five references from 350 to 400 MHz at ss at 0 C, ff at 0 C and ff at 105 C, one
# condition at a time with two ngspice runs side by side (outside CI), about 11 CPU-minutes. Each
# condition's fitted.toml is kept in $(SWEEP)/fitted, and SWEEP_SHORT=1 reuses it and skips the fits,
# about 1.2 CPU-minutes a condition. The target exits 1 when a condition misses a row or a case.
SWEEP := build/startup-sweep
SWEEP_REFERENCES ?= 350,362.5,375,387.5,400
SWEEP_CONDITIONS ?= ss:0 ff:0 ff:105
startup-sweep:
	mkdir -p $(SWEEP)/fitted
	status=0; for condition in $(SWEEP_CONDITIONS); do \
	  corner=$${condition%:*}; temp=$${condition#*:}; name=$${corner}_$${temp}; \
	  parameters=; if [ -n "$(SWEEP_SHORT)" ]; then parameters=$(SWEEP)/fitted/$$name.toml; \
	    test -f $$parameters || { echo "no $$parameters from a full sweep"; status=1; continue; }; fi; \
	  ELVQUAD_STARTUP_COLD=1 ELVQUAD_STARTUP_PROCESSES=2 ELVQUAD_STARTUP_REFERENCES=$(SWEEP_REFERENCES) \
	    ELVQUAD_PARAMETERS=$$parameters signoff sim signoff/elvquad.toml startup -j 1 --corner $$corner \
	    --at temp=$$temp --out $(SWEEP)/$$name || status=1; \
	  fitted=$$(find $(SWEEP)/$$name -name fitted.toml | head -n 1); \
	  if [ -z "$(SWEEP_SHORT)" ] && [ -n "$$fitted" ]; then cp $$fitted $(SWEEP)/fitted/$$name.toml; fi; \
	done; exit $$status

# the filter's preset at VDD/2 and at both window edges, and its leakage into vctrl with the preset off,
# at every corner and at both crossings (operating points, about 2 CPU-seconds)
preset-levels:
	$(PYTHON) tools/preset_levels.py

# the control logic through the OpenROAD flow and its timing, the flow bench alone
flow:
	signoff sim signoff/elvquad.toml flow --out build/signoff/flow

# the same flow stopped after placement and timed with estimated wires, for debugging (outside CI); it
# prints no route violations, so signoff sim reports that row unmeasured and exits 1
flow-debug:
	ELVQUAD_FLOW_DEBUG=1 signoff sim signoff/elvquad.toml flow --out build/signoff/flow-debug

# Wire loads doubled (cwire 0.3 fF against the corners' 0.15 fF, standing in for layout), and the
# crossings of the specification's ranges that the locked corners leave out, both outside CI. Each run
# is one signoff sim of one bench at one condition into its own folder, JOBS of them side by side. The
# benches' own parallel runs are held to one ngspice process each, so JOBS counts ngspice processes.
# Every condition names its temperature, because a row's own at = {temp = ...} would otherwise add a
# second run at that corner. A run that fails leaves its exit code in NAME.done and no figure.
WIRE := build/signoff/wire
CROSSINGS := build/signoff/crossings
AT_tt := --corner tt --at temp=25
AT_ss := --corner ss --at temp=105
AT_ff := --corner ff --at temp=0
AT_ss-cold := --corner ss --at temp=0
AT_ff-hot := --corner ff --at temp=105
AT_ff-hot-low := --corner ff --at temp=105 --at vdd=0.665
AT_ss-passives-low := --corner ss --at temp=105 --at rscale=0.85 --at cscale=0.85
AT_ff-passives-high := --corner ff --at temp=0 --at rscale=1.15 --at cscale=1.15
# The mismatch run alone takes MISMATCH_JOBS seeds side by side, for a rerun with the pool free
MISMATCH_JOBS ?= 1
SERIAL := ELVQUAD_WORKERS=1 ELVQUAD_STARTUP_PROCESSES=1 ELVQUAD_JOBS=$(MISMATCH_JOBS)

# block benches and the loop first, then the model benches, the mismatch run last
WIRE_BLOCK_RUNS := $(foreach corner,tt ss ff,loop-$(corner) ilfd-$(corner) pfdcp-$(corner) phases-$(corner)) \
	$(foreach corner,tt ss ff ss-cold ff-hot,vco-$(corner))
WIRE_MODEL_RUNS := $(foreach bench,startup model,$(foreach corner,tt ss ff ss-cold ff-hot,$(bench)-$(corner))) \
	$(foreach corner,tt ss ff,noise-$(corner))
WIRE_RUNS := $(WIRE_BLOCK_RUNS) $(WIRE_MODEL_RUNS) mismatch-tt
# vco at ss at 0 C runs in CI, and the loop joins at the crossing worst for it when CROSSINGS_LOOP is set
CROSSING_RUNS := $(foreach bench,ilfd pfdcp phases,$(foreach condition,ss-cold ff-hot-low ss-passives-low ff-passives-high,$(bench)-$(condition))) \
	$(foreach condition,ff-hot-low ss-passives-low ff-passives-high,vco-$(condition)) $(CROSSINGS_LOOP)
WIRE_REFERENCE ?=
WIRE_REFERENCE_NAME ?= the sign-off run of commit f0cdb3a

run_bench = $(firstword $(subst -, ,$(1)))
run_condition = $(patsubst $(call run_bench,$(1))-%,%,$(1))

$(WIRE)/%.done:
	@mkdir -p $(WIRE)
	@start=$$(date +%s); $(SERIAL) signoff sim signoff/elvquad.toml $(call run_bench,$*) -j 1 \
	  $(AT_$(call run_condition,$*)) --at cwire=0.3e-15 --out $(WIRE)/$* > $(WIRE)/$*.log 2>&1; \
	  status=$$?; echo "exit $$status, $$(( $$(date +%s) - start )) s of wall time" > $@; echo "$*: $$(cat $@)"

$(CROSSINGS)/%.done:
	@mkdir -p $(CROSSINGS)
	@start=$$(date +%s); $(SERIAL) signoff sim signoff/elvquad.toml $(call run_bench,$*) -j 1 \
	  $(AT_$(call run_condition,$*)) --out $(CROSSINGS)/$* > $(CROSSINGS)/$*.log 2>&1; \
	  status=$$?; echo "exit $$status, $$(( $$(date +%s) - start )) s of wall time" > $@; echo "$*: $$(cat $@)"

# every run again, then the table when WIRE_REFERENCE names the 0.15 fF values.csv
wire-loads:
	rm -f $(WIRE)/*.done
	mkdir -p $(WIRE) && git rev-parse --short HEAD > $(WIRE)/commit
	$(MAKE) -j $(JOBS) $(WIRE_RUNS:%=$(WIRE)/%.done)
	@if [ -n "$(WIRE_REFERENCE)" ]; then $(MAKE) wire-table; fi

crossings:
	rm -f $(CROSSINGS)/*.done
	mkdir -p $(CROSSINGS) && git rev-parse --short HEAD > $(CROSSINGS)/commit
	$(MAKE) -j $(JOBS) $(CROSSING_RUNS:%=$(CROSSINGS)/%.done)
	@if [ -n "$(WIRE_REFERENCE)" ]; then $(MAKE) crossings-table; fi

# both sweeps in one pool, the block benches first and the mismatch run last
layout-sweeps:
	rm -f $(WIRE)/*.done $(CROSSINGS)/*.done
	mkdir -p $(WIRE) $(CROSSINGS) && git rev-parse --short HEAD | tee $(WIRE)/commit > $(CROSSINGS)/commit
	$(MAKE) -j $(JOBS) $(WIRE_BLOCK_RUNS:%=$(WIRE)/%.done) $(CROSSING_RUNS:%=$(CROSSINGS)/%.done) \
	  $(WIRE_MODEL_RUNS:%=$(WIRE)/%.done) $(WIRE)/mismatch-tt.done
	@if [ -n "$(WIRE_REFERENCE)" ]; then $(MAKE) wire-table crossings-table; fi

# The tables, from the runs that are there. WIRE_REFERENCE is the values.csv of a sign-off run at the
# locked corners, named by WIRE_REFERENCE_NAME; it is not kept in the repository. A table is written
# even when a row misses or has no figure, and the target then fails.
CROSSING_ARGUMENTS = $(foreach run,$(CROSSING_RUNS),$(call run_bench,$(run)):$(call run_condition,$(run))=$(wildcard $(CROSSINGS)/$(run)/spec/values.csv))
TABLE_NAMES = --reference $(WIRE_REFERENCE) --reference-name "$(WIRE_REFERENCE_NAME)" \
	--command "make $@ WIRE_REFERENCE=values.csv of $(WIRE_REFERENCE_NAME)"

wire-table:
	@test -n "$(WIRE_REFERENCE)" || { echo "set WIRE_REFERENCE to the values.csv at 0.15 fF"; exit 1; }
	$(PYTHON) tools/wire_table.py wire $(wildcard $(WIRE)/*/spec/values.csv) $(TABLE_NAMES) \
	  --run-name "make wire-loads on commit $(shell cat $(WIRE)/commit) (schematic)" --output doc/wire_loads.rst

crossings-table:
	@test -n "$(WIRE_REFERENCE)" || { echo "set WIRE_REFERENCE to the values.csv at the locked corners"; exit 1; }
	$(PYTHON) tools/wire_table.py crossings $(CROSSING_ARGUMENTS) --reuse vco:ss-cold $(TABLE_NAMES) \
	  --run-name "make crossings on commit $(shell cat $(CROSSINGS)/commit) (schematic)" --output doc/crossings.rst
