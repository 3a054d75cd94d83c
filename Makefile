# leanwake: netlists from xschem, the logic for co-simulation, and the project's checks.
# `make check` runs what CI runs; `make demo` decodes the 6 mV pattern at tt.
SHELL := /bin/bash
PDK ?= sky130A
PDK_ROOT ?= /opt/pdk
export PDK
PYTHON ?= python3
XHOME := $(if $(HOME),$(HOME),/tmp/leanwake-home)
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/lw_*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/lw_*.tcl))


.PHONY: all netlists layouts rtl check demo decode-slow logic-bench rf-slice crossings plots clean
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
all: netlists layouts rtl

netlists: $(NETLISTS)

# One netlist a leaf cell, its top written as a real .subckt (ports in the order of the pins in the .sch).
# A leaf may be drawn in parts (xschem/<part>.sch without the lw_ prefix): every part is a prerequisite.
PARTS := $(filter-out xschem/lw_%,$(wildcard xschem/*.sch xschem/*.sym))
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(PARTS)
	@mkdir -p build/netlist "$(XHOME)/.xschem"
	@rm -f $@
	HOME="$(XHOME)" xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath build/netlist) $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.log)"; exit 1; }

# One GDS a drawn block, written by its Magic script (run from build/layout, which holds its log).
layouts: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout "$(XHOME)"
	@rm -f $@
	cd build/layout && HOME="$(XHOME)" magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  $(abspath $<) < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

# The logic for ngspice's d_cosim (Icarus).
rtl: build/rtl/lw_cal_cosim.vvp
build/rtl/lw_cal_cosim.vvp: sim/lw_cal_cosim.sv rtl/lw_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ sim/lw_cal_cosim.sv rtl/lw_cal.sv

# The logic's self-checking bench (Icarus): prints cases, failures and unknown_outputs.
logic-bench: build/rtl/lw_cal_tb.vvp
	vvp -n build/rtl/lw_cal_tb.vvp
build/rtl/lw_cal_tb.vvp: tb/lw_cal_tb.sv rtl/lw_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ tb/lw_cal_tb.sv rtl/lw_cal.sv

# What CI runs: the Python tests, then `signoff run` whole on each configuration; the open list last.
check: netlists layouts rtl
	$(PYTHON) -m pytest -q tests
	@status=0; for cfg in $(CONFIGS); do signoff run $$cfg || status=1; done; \
	  echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

# decode_6mv at tt: the bits sent and decoded.
demo: netlists rtl
	signoff sim signoff/leanwake.toml decode_6mv --corner tt --out build/demo
	@grep -h "bits sent" -r build/demo --include=post.log

# Slow mode end to end at tt, outside CI: calibration, then 1001 at 5 kb/s and 6 mV peak (hours of CPU).
SLOW_RUN := build/decode-slow/spec/decode_slow/tt
decode-slow: netlists layouts rtl
	signoff sim signoff/leanwake.toml decode_slow --corner tt --out build/decode-slow
	$(PYTHON) -m leanwake.decode $(SLOW_RUN)/dout.txt --burst-start 1000e-6 --chip 100e-6 --vdd 1.8
	@grep -h "ready_time_us\|null_code\|overload_trips\|Total analysis time" $(SLOW_RUN)/run.log

# DR-7: a timed 5 us RF slice of the whole macro at each corner (outside CI; recorded in doc/).
rf-slice: netlists rtl
	signoff sim signoff/leanwake.toml rf_slice --corner tt,slow_cold,fast_hot --out build/rf-slice
	@grep -h "Total analysis time\|rf_points" -r build/rf-slice --include=run.log

# The corner crossings, once outside CI: each block's shortest bench at the four crossings (doc/corner_crossings.md).
CROSSINGS := ss_hot,ff_low_hot,ss_passives_low,ff_passives_high
crossings: netlists layouts rtl
	@for bench in bbamp_loop gain2_loop slicer_trim; do \
	  signoff sim signoff/crossings/leanwake_crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench || exit 1; \
	done
	@for bench in det_op bbamp_op; do \
	  signoff sim signoff/crossings/leanwake_crossings_op.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench || exit 1; \
	done

# The datasheet's curves (doc/*.png): the benches they plot at each corner, then the plots.
PLOT_BENCHES := bbamp_loop slicer_trim
plots: netlists layouts rtl
	@for bench in $(PLOT_BENCHES); do \
	  signoff sim signoff/leanwake.toml $$bench --corner tt,slow_cold,fast_hot --out build/plots/$$bench || exit 1; \
	done
	$(PYTHON) -m leanwake.plots build/plots
	for cell in lw_detpair lw_bbamp; do $${PYTHON_EXE:-python3} layout/plot_layout.py $$cell || exit 1; done

clean:
	rm -rf build
