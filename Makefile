VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM_HOME := build/xschem-home
export MPLCONFIGDIR := $(abspath build/matplotlib)
export PIP_CACHE_DIR := $(abspath build/pip-cache)
# post scripts run as python3 from signoff, so the environment comes first on PATH
export PATH := $(abspath $(VENV)/bin):$(PATH)

.PHONY: all build netlist rtl wake check test signoff clean

all: build

build: $(PYTHON) netlist rtl

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# schematic top

netlist: build/altref_top.spice

build/altref_top.spice: circuits/altref_top.sch $(wildcard circuits/*.sym) circuits/xschemrc
	mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile circuits/xschemrc \
	  --tcl 'set undo_type memory' -o build $<
	grep -q '^\.subckt altref_top ' $@

# sequencer for d_cosim

rtl: build/rtl/altref_seq_cosim.vvp

build/rtl/altref_seq_cosim.vvp: rtl/altref_seq.sv rtl/altref_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# typical wake-up and its plot

wake: build
	signoff sim signoff/altrefbuffer.toml wake --corner tt
	$(PYTHON) -m measure.plot build/signoff/altrefbuffer.sim.wake/spec/wake/tt/wake.dat \
	  doc/wake_tt.png --title "wake-up at tt, schematic"

# tests and sign-off

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# signoff/pending is printed whatever the verdict
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
