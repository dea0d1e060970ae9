#==============================================================================
# Makefile   sign-off, tests and design sweeps of laiclamp
#==============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= tlp
CORNER  ?= tt

.PHONY: all layout signoff test unit sim plots sweep-arrays powered-rail trip crossings model-runs model-records clean

all: signoff

#------------------------------------------------------------------------------
# Python environment
#------------------------------------------------------------------------------

$(VENV)/done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

# layout/laiclamp.tcl sources the cells' scripts and draws the leaves and
# the assembled clamp into build/layout, with the rail metal resistance that
# src/laiclamp_rail.spice must match. After a layout change, copy
# build/layout/laiclamp_rail.spice there and commit it.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/laiclamp.gds

build/layout/laiclamp.gds: $(wildcard layout/*.tcl)
	mkdir -p build
	$(MAGIC) layout/laiclamp.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	grep '^laiclamp ' build/layout.log

#------------------------------------------------------------------------------
# Sign-off
#------------------------------------------------------------------------------

# A configuration that ends SIGNOFF FAIL or ERROR fails the target, but
# every configuration still runs so that the whole table is printed.
signoff: $(VENV)/done layout
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	    name=$$(basename $$config .toml); \
	    echo; echo "Specification table of $$name"; \
	    cat build/signoff/$$name/spec/table.md || status=1; \
	done; \
	echo; echo "Pending (signoff/pending)"; cat signoff/pending; \
	exit $$status

unit: $(VENV)/done
	$(PY) -m pytest -q

test: unit signoff

sim: $(VENV)/done layout
	signoff sim signoff/laiclamp.toml $(BENCH) --corner $(CORNER)

#------------------------------------------------------------------------------
# Datasheet plots and design sweeps
#------------------------------------------------------------------------------

plots: $(VENV)/done layout
	$(PY) doc/plots/plot_waveforms.py
	$(PY) doc/plots/plot_waveforms.py --bench vftlp --corner ss_cold
	$(PY) doc/plots/plot_waveforms.py --bench hold --corner ss_cold
	klayout -zz -r doc/plots/plot_layout.py

sweep-arrays: $(VENV)/done
	$(PY) bench/sweep/arrays_l.py

# Stress and glitch on a rail that is already powered. No row judges these,
# so the figures are recorded in the design notes.
CORNERS := tt,ss_cold,ss_hot,ff_cold

powered-rail: $(VENV)/done
	signoff sim signoff/laiclamp.toml vftlp_powered --corner $(CORNERS) --at vdd=1.62,1.98
	signoff sim signoff/laiclamp.toml glitch --corner $(CORNERS) --at vdd=1.62 --samples 0

# Crossings of the corners, run once outside CI. Runs of one bench share a
# run folder, so each bench gets one call with every corner. A bench that
# fails or misses a row fails the target, but every bench still runs so
# that the whole table is printed.
SWEEP     := signoff/sweep/laiclamp_sweep.toml
CROSSINGS := ff_hot_low,sf_cold_high,sf_cold_low,sf_hot_high,sf_hot_low,fs_cold_high,fs_cold_low,fs_hot_high,fs_hot_low,tt_high,tt_low,ss_cold_low,ss_hot_low,ff_cold_high,ff_hot_high
TABLE     := $(PY) -m laiclamp.table laiclamp_sweep
TRIP_ROWS := trip:trip_k_1v8 trip:trip_k_2v98 trip:trip_k_vdd

CROSSING_ROWS := timer:timer_tau leak:leak_hot ramp:ramp_ipeak glitch:glitch_idelta \
                 glitch:glitch_vdelta glitch:glitch_ipeak tlp:tlp_vmax vftlp:vftlp_vmax \
                 ontime:func_ontime stability:loop_os_low stability:loop_os_high \
                 stability:loop_os_powered stability:loop_overshoot $(TRIP_ROWS)

trip: $(VENV)/done
	@status=0; \
	signoff sim $(SWEEP) trip -j 3 --corner $(CORNERS),$(CROSSINGS) || status=1; \
	echo; echo "Trip fraction of inv1 by corner"; \
	$(TABLE) $(TRIP_ROWS) --corners $(CORNERS),$(CROSSINGS) || status=1; \
	exit $$status

crossings: $(VENV)/done
	@status=0; \
	for bench in timer tlp vftlp ontime trip; do \
	    signoff sim $(SWEEP) $$bench -j 3 --corner $(CROSSINGS) --samples 0 || status=1; \
	done; \
	signoff sim $(SWEEP) leak -j 3 --corner $(CROSSINGS) --at vdd=1.98 --at temp=70 || status=1; \
	signoff sim $(SWEEP) ramp -j 3 --corner $(CROSSINGS) --at vdd=1.98 --samples 0 || status=1; \
	for bench in glitch stability; do \
	    signoff sim $(SWEEP) $$bench -j 3 --corner $(CROSSINGS) --at vdd=1.98 --samples 0 || status=1; \
	done; \
	echo; echo "Figures by crossing"; \
	$(TABLE) $(CROSSING_ROWS) --corners $(CROSSINGS) || status=1; \
	exit $$status

# The model's long records: I-V to 1 A, leakage from 0 to 70 C, peak current
# against the power-up ramp time and against glitch size and supply, each
# beside the transistor runs it is compared with. model-runs fits the model
# at every corner and runs those transistor benches; model-records prints
# the tables and writes the plots. The fast ramps and large glitches miss
# the rows of their benches on purpose, and signoff sim exits 1 for a missed
# row as for a failed run, so only its exit 2 fails here. A failed run then
# leaves a figure that model-records cannot read, and that fails.
MODEL_CORNERS := $(CORNERS),sf_cold_low,fs_hot_high
RAMP_TIMES    := 10u,3.16u,1u,316n
GLITCH_STEPS  := 1,1.25,1.5
SIM_RECORD     = || [ $$? -eq 1 ] || status=1

model-runs: $(VENV)/done layout
	@status=0; \
	signoff sim signoff/laiclamp.toml model -j 3 --corner $(MODEL_CORNERS) || status=1; \
	signoff sim $(SWEEP) tlp_iv -j 3 --corner $(MODEL_CORNERS) || status=1; \
	signoff sim signoff/laiclamp.toml leak -j 3 --corner $(MODEL_CORNERS) --at vdd=1.98 --at temp=70 $(SIM_RECORD); \
	signoff sim signoff/laiclamp.toml ramp -j 3 --corner $(MODEL_CORNERS) --at vdd=1.98 --at ramp_time=$(RAMP_TIMES) --samples 0 $(SIM_RECORD); \
	signoff sim signoff/laiclamp.toml glitch -j 3 --corner $(MODEL_CORNERS) --at vdd=1.62,1.98 --at glitch_volts=$(GLITCH_STEPS) --samples 0 $(SIM_RECORD); \
	exit $$status

model-records: model-runs
	$(PY) -m laiclamp.records --plots --corners $(MODEL_CORNERS)

clean:
	rm -rf build
