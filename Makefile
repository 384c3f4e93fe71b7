PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := preamp rescirc bias shaper_ota shaper_follower injector
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout test signoff check demo pending clean overload crossings

all: netlist cosim layout

netlist: $(NETLISTS)

# xschem leaves no netlist when HOME has no .xschem, and clashes on undo files when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# the drawn core's schematic for LVS, from the leaf netlists
layout: build/layout/core.spice

build/layout/core.spice: build/xschem/preamp.spice build/xschem/rescirc.spice spice/core.spice
	@mkdir -p $(@D)
	cat $^ > $@

test: test-sequencer test-seq-measure test-measure

test-measure:
	python3 -m unittest discover -s tests/measure -t . -v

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

# records outside CI, gating nothing
overload: all
	@for corner in tt ss_cold; do signoff sim signoff/channel.toml overload --corner $$corner | grep '^overload'; done

crossings: all
	python3 sweeps/crossings.py

clean:
	rm -rf build spec

-include rtl/rtl.mk
