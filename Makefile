# Rowvane
CONFIG := signoff/rowvane.toml
VENV := build/venv
CORNER ?= tt
LOCK_RUN := build/lock/tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all lock test pytest signoff slice ring strike dcc logic flow model seeds ramp jitter ramp-order margins crossings clean

all: lock

# Install the Python packages
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Lock on transistors at tt once and plot it
lock: $(VENV)/ready
	python3 -m benches.loop lock --corner tt --folder $(LOCK_RUN)
	python3 -m benches.plot_lock $(LOCK_RUN) doc/lock_transient.png

test: pytest signoff

pytest: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	signoff run $(CONFIG)

# Time a 40 ns slice of the whole transistor deck
slice: $(VENV)/ready
	python3 -m benches.loop slice --corner $(CORNER)

# Reset test and cocotb cases of the control logic
logic: $(VENV)/ready
	SIGNOFF_DIR=build/logic python3 -m benches.logic

# Logic through the stock OpenROAD flow, timed at slow and fast, and its layout plot
FLOW_RUN := build/flow
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

flow: $(VENV)/ready
	rm -rf $(FLOW_RUN)
	SIGNOFF_DIR=$(FLOW_RUN) python3 -m benches.flow
	@test -n "$(KLAYOUT_PYTHON)" || { echo "flow: set KLAYOUT_PYTHON to a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) flow/plot_layout.py $(FLOW_RUN)/results/asap7/rowvane_logic/base/6_final.gds doc/logic_layout.png

# Logic around one corner's model, cold starts and both temperature ramps
ramp: $(VENV)/ready
	python3 -m benches.loop ramp --corner $(CORNER)

ring strike dcc: $(VENV)/ready
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Block runs and the loop model at one corner outside signoff
model: $(VENV)/ready
	python3 -m benches.loop model --corner $(CORNER)

# Worst-seed ring gain and the limiter under the cold-start train at one corner outside signoff
seeds: $(VENV)/ready
	python3 -m benches.loop seeds --corner $(CORNER)

# Block noise and the loop's jitter estimate at one corner outside signoff
jitter: $(VENV)/ready
	python3 -m benches.loop jitter --corner $(CORNER)

# One mismatch seed's trip points with the strike bench's ramps in both orders, outside signoff
SEED ?= 8

ramp-order: $(VENV)/ready
	python3 -m benches.ramp_order --corner $(CORNER) --seed $(SEED)

# Every transistor bench and the model and seeds benches at each corner, wire loads as drawn and doubled
# Ask margins.py for the benches only when margins is a goal, so that other targets start no Python.
ifneq ($(filter margins,$(MAKECMDGOALS)),)
MARGIN_BENCHES := $(shell python3 -m benches.margins benches $(CONFIG))
endif
MARGIN_RUNS := $(foreach bench,$(MARGIN_BENCHES),$(foreach corner,tt ss ff,$(foreach scale,1 2,build/margins/$(bench)-$(corner)-w$(scale)/done)))

margins: $(MARGIN_RUNS)
	python3 -m benches.margins report $(CONFIG) build/margins doc/margins.rst

# A failed run leaves no done file, so the next make runs it again
build/margins/%/done: | $(VENV)/ready
	@mkdir -p build/margins
	rm -f $@ build/margins/$*.status
	git rev-parse --short HEAD > build/margins/$*.commit
	signoff sim $(CONFIG) $(word 1,$(subst -, ,$*)) -j 1 --corner $(word 2,$(subst -, ,$*)) \
		--at wire_scale=$(patsubst w%,%,$(word 3,$(subst -, ,$*))) -D doubled_wire_seeds=run --out build/margins/$* \
		> build/margins/$*.log 2>&1; echo $$? > build/margins/$*.status
	python3 -m benches.margins check build/margins/$* && touch $@ || true

# Crossings of the corners, outside CI
CROSSING_RUNS := build/crossings
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := ring acquisition strike model seeds
# Keep the strike bench to single wire loads, because its doubled-wire row would double its time
AT_BENCH_strike := --at wire_scale=1.0
AT_ss_cold := --corner ss --at temp=-40
AT_ff_hot_low := --corner ff --at temp=125 --at vdd=0.665
AT_ss_passives_low := --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8
AT_ff_passives_high := --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2

# Run every bench to the end, any number at a time (make -j), and fail at the end if any failed
CROSSING_DONE := $(foreach crossing,$(CROSSINGS),$(CROSSING_RUNS)/$(crossing)/blocks.done \
	$(foreach bench,$(CROSSING_BENCHES),$(CROSSING_RUNS)/$(crossing)/$(bench).done))

crossings: | $(VENV)/ready
	@$(MAKE) --no-print-directory -k $(CROSSING_DONE) || true
	@status=0; for run in $(basename $(CROSSING_DONE)); do \
		test -f $$run.done || { echo "crossings: $$run failed, see $$run.log"; status=1; }; done; exit $$status

# A failed run leaves no done file, so the next make runs it again
$(CROSSING_RUNS)/%/blocks.done:
	@mkdir -p $(@D)
	python3 -m benches.crossings $* --folder $(@D)/blocks > $(@D)/blocks.log 2>&1 && touch $@

$(CROSSING_RUNS)/%.done:
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $(notdir $*) -j 1 $(AT_$(patsubst %/,%,$(dir $*))) $(AT_BENCH_$(notdir $*)) \
		--out $(CROSSING_RUNS)/$* > $(CROSSING_RUNS)/$*.log 2>&1 && touch $@

clean:
	rm -rf build
