PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := preamp rescirc bias shaper_ota shaper_follower injector
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PYTHON_EXE ?= python3

.PHONY: all netlist layout layout-png test test-measure test-model test-plots test-flow signoff check demo pending clean overload crossings linearity plots flow leak-on

all: netlist cosim layout

netlist: $(NETLISTS)

# xschem leaves no netlist when HOME has no .xschem, and clashes on undo files when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# the drawn core: its schematic for LVS, from the leaf netlists, and its GDS from the Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.spice build/layout/core.gds

build/layout/core.spice: build/xschem/preamp.spice build/xschem/rescirc.spice spice/core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# magic reports a failed script only in its log, so the GDS is checked for
build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/core.log"; exit 1; }

# picture of the drawn core for the design notes
layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/png.py $< doc/core_layout.png

test: test-sequencer test-sequencer-model test-seq-measure test-measure test-model test-plots test-flow

test-measure:
	python3 -m unittest discover -s tests/measure -t . -v

test-model:
	python3 -m unittest discover -s tests/model -t . -v

test-plots:
	python3 -m unittest discover -s tests/plots -t . -v

test-flow:
	python3 -m unittest discover -s tests/flow -t . -v

# the sequencer through the OpenROAD flow on sky130_fd_sc_hd, in build/flow
flow:
	bash flow/run.sh

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) -s pending; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff

demo: all
	signoff sim signoff/channel.toml chain --corner tt

# 100 fC is recorded outside CI and gates nothing; 1 pC at 0 and 2 nA also holds the overload rows
overload: all
	@for corner in tt ss_cold; do \
	  signoff sim signoff/channel.toml overload --corner $$corner --samples 0 | grep '^overload '; \
	  signoff sim signoff/channel.toml overload_1pc --corner $$corner --at ileak=0,2n -j 2 --samples 0 \
	    | grep '^overload_1pc'; \
	done

crossings: all
	python3 sweeps/crossings.py

# model records over 0.5 to 30 fC, leakage to 2.5 nA, 100 fC and 50 kHz, fitted at every corner
linearity: all
	@mkdir -p build/linearity
	python3 model/linearity.py > build/linearity/records.rst
	@cat build/linearity/records.rst

# datasheet plots in doc/, from their own runs; matplotlib goes into a venv that keeps the system NumPy
PLOTS_VENV := build/plots-venv

$(PLOTS_VENV)/installed:
	rm -rf $(PLOTS_VENV)
	python3 -m venv --system-site-packages $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet matplotlib==3.11.2
	touch $@

plots: all $(PLOTS_VENV)/installed
	$(PLOTS_VENV)/bin/python doc/plots.py

leak-on: all
	@status=0; for corner in tt ss_hot; do \
	  signoff sim signoff/channel.toml leak_on --corner $$corner --out build/leakon_$$corner \
	    > build/leakon_$$corner.log 2>&1 || status=1; \
	  grep -E '^leak_on|error' build/leakon_$$corner.log; \
	done; exit $$status

clean:
	rm -rf build spec

-include rtl/rtl.mk
