VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/kutpulse.sim.pulse/spec/pulse/tt

# The sign-off tool runs the benches' post scripts with the python3 on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

include rtl/rtl.mk

.PHONY: all layout drawings layout-plot pulse test unit signoff crossings package pd-sweep sequencer flow sequencer-cells clean

all: rtl

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

layout: drawings build/extracted/clkbuf.spice build/extracted/bias.spice

# pulse_core runs from its schematic until layout/pulse_core.py follows the present converter and chains.
drawings: build/layout/clkbuf.gds build/layout/bias.gds

# The cell scripts take their rows and strips from layout/pulse_core.py.
build/layout/clkbuf.gds: layout/clkbuf.py layout/rows.py layout/pulse_core.py spice/clkbuf.spice $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) layout/clkbuf.py $@

build/layout/bias.gds: layout/bias.py layout/rows.py layout/pulse_core.py spice/bias.spice $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) layout/bias.py $@

layout-plot: layout/pulse_core.py layout/clkbuf.py layout/bias.py layout/rows.py $(wildcard spice/*.spice) $(STAMP)
	@mkdir -p build/layout
	$(PYTHON) layout/clkbuf.py build/layout/clkbuf.gds doc/clkbuf.png
	$(PYTHON) layout/bias.py build/layout/bias.gds doc/bias.png

# EXTRACTION FOR THE WHOLE CIRCUIT
# clkbuf and bias are small enough to simulate finger by finger.
build/extracted/clkbuf.spice: build/layout/clkbuf.gds
	signoff extract signoff/pulse_core.toml clkbuf

build/extracted/bias.spice: build/layout/bias.gds
	signoff extract signoff/pulse_core.toml bias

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

# SEQUENCER
# The cocotb bench and reset test, and the stock OpenROAD flow; both also run as command benches of the sign-off.
sequencer: $(STAMP)
	$(PYTHON) -m kutpulse.sequencer_bench --out build/sequencer

flow: $(STAMP)
	$(PYTHON) -m kutpulse.flow --out build/flow

# The routed netlist as kit cells, for the standby bench; the result is committed with its generator.
sequencer-cells: flow
	$(PYTHON) flow/cells_spice.py build/flow/orfs/results/sky130hd/kutpulse_sequencer/base/6_final.v \
		spice/sequencer_cells.spice

# CROSSINGS AND PACKAGE
crossings: rtl $(STAMP)
	$(PYTHON) -m kutpulse.crossings --out build/crossings

package: rtl $(STAMP)
	$(PYTHON) -m kutpulse.package --out build/package

# PD LEADS
# The race bench with PD raised 0.2 to 2.4 ns before a rising edge, and the PD setup bench, at every corner,
# clkbuf and bias extracted.
pd-sweep: rtl layout $(STAMP)
	$(PYTHON) -m kutpulse.pd_sweep --out build/pd_sweep --jobs 7

clean:
	rm -rf build
