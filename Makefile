PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := preamp rescirc bias shaper_ota injector
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test signoff pending clean

all: netlist

netlist: $(NETLISTS)

# xschem leaves no netlist when HOME has no .xschem, and clashes on undo files when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

clean:
	rm -rf build

-include rtl/rtl.mk
