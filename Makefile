# VIGIL-COMP build and benches

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= /usr/bin/python3
CELLS := vigil_shift vigil_core vigil_dac vigil_bias

.PHONY: all netlists rtl test chain signoff clean

all: netlists rtl

# netlists
netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $*.sch
	@test -s $@

clean:
	rm -rf build spec
