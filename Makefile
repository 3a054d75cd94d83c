# leanwake: netlists from xschem, the logic for co-simulation, and the project's checks.
# `make check` runs what CI runs; `make demo` decodes the 6 mV pattern at tt.
SHELL := /bin/bash
PDK ?= sky130A
export PDK
PYTHON ?= python3
XHOME := $(if $(HOME),$(HOME),/tmp/leanwake-home)
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/lw_*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl check demo clean
all: netlists rtl

netlists: $(NETLISTS)

# One netlist a leaf cell, its top written as a real .subckt (ports in the order of the pins in the .sch).
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist "$(XHOME)/.xschem"
	@rm -f $@
	HOME="$(XHOME)" xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath build/netlist) $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.log)"; exit 1; }

clean:
	rm -rf build
