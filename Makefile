VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/kutpulse.sim.pulse/spec/pulse/tt

# The sign-off tool runs the benches' post scripts with the python3 on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

include rtl/rtl.mk

.PHONY: all layout layout-plot pulse test unit signoff crossings package clean

all: rtl

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

layout: build/layout/pulse_core.gds build/lvs/pulse_core.spice

build/layout/pulse_core.gds: layout/pulse_core.py spice/tap_driver.spice $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) layout/pulse_core.py $@

layout-plot: layout/pulse_core.py spice/tap_driver.spice $(STAMP)
	@mkdir -p build/layout
	$(PYTHON) layout/pulse_core.py build/layout/pulse_core.gds doc/pulse_core.png

# LVS SCHEMATIC
# The estimated wiring capacitors (CW_*) stand in for the layout in the whole-circuit schematic. They are not
# devices, so the copy that LVS reads leaves them out.
build/lvs/pulse_core.spice: $(wildcard spice/*.spice)
	@mkdir -p $(@D)
	cp spice/*.spice $(@D)/
	grep -v '^CW_' spice/pulse_core.spice > $@

# A missed row makes signoff sim exit non-zero, so the plot is drawn all the same; a run that left no record
# fails in the plotting script.
pulse: rtl layout $(STAMP)
	-signoff sim signoff/kutpulse.toml pulse --corner tt --samples 0
	$(PYTHON) -m kutpulse.plot $(RUN)/pulse.txt doc/pulse.png

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed once both have ended.
signoff: rtl layout $(STAMP)
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		(signoff run $$config > build/$$name.log 2>&1; echo $$? > build/$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/$$name.log; \
		test "$$(cat build/$$name.status)" = 0 || status=1; \
	done; exit $$status

test: unit signoff

# CROSSINGS AND PACKAGE
crossings: rtl $(STAMP)
	$(PYTHON) -m kutpulse.crossings --out build/crossings

package: rtl $(STAMP)
	$(PYTHON) -m kutpulse.package --out build/package

clean:
	rm -rf build
