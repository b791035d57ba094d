# Rowvane
CONFIG := signoff/rowvane.toml
VENV := build/venv
CORNER ?= tt
LOCK_RUN := build/lock/tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all lock test pytest signoff slice ring strike logic model ramp jitter clean

all: lock

# Install the Python packages
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Lock on transistors at tt once and plot it
lock: $(VENV)/ready
	python3 benches/loop.py lock --corner tt --folder $(LOCK_RUN)
	python3 benches/plot_lock.py $(LOCK_RUN) doc/lock_transient.png

test: pytest signoff

pytest: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	signoff run $(CONFIG)

# Time a 40 ns slice of the whole transistor deck
slice: $(VENV)/ready
	python3 benches/loop.py slice --corner $(CORNER)

# Reset test and cocotb cases of the control logic
logic: $(VENV)/ready
	SIGNOFF_DIR=build/logic python3 benches/logic.py

# Logic around one corner's model, cold starts and both temperature ramps
ramp: $(VENV)/ready
	python3 benches/loop.py ramp --corner $(CORNER)

ring strike: $(VENV)/ready
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Block runs and the loop model at one corner outside signoff
model: $(VENV)/ready
	python3 benches/loop.py model --corner $(CORNER)

# Block noise and the loop's jitter estimate at one corner outside signoff
jitter: $(VENV)/ready
	python3 benches/loop.py jitter --corner $(CORNER)

clean:
	rm -rf build
