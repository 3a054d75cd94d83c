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


.PHONY: all deps netlists layouts rtl check demo decode-strong decode-leaving decode-slow logic-bench flow flow-bench logic-cells rf-slice crossings plots clean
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
RTL := rtl/lw_cal.sv rtl/lw_clock_gate.sv
build/rtl/lw_cal_cosim.vvp: sim/lw_cal_cosim.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ sim/lw_cal_cosim.sv $(RTL)

# The logic's self-checking bench (Icarus): prints cases, failures and unknown_outputs.
logic-bench: build/rtl/lw_cal_tb.vvp
	vvp -n build/rtl/lw_cal_tb.vvp
build/rtl/lw_cal_tb.vvp: tb/lw_cal_tb.sv tb/lw_cal_ref.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ tb/lw_cal_tb.sv tb/lw_cal_ref.sv $(RTL)

# lw_cal through the kit's stock OpenROAD flow on sky130hd, from scratch, in build/flow (about 3 minutes
# on 2 cores): routed netlist, odb, GDS and SPEF in FLOW_RESULTS, then one report a corner (flow/report.tcl).
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, so the flow runs with TMPDIR=/tmp.
FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/sky130hd/lw_cal/base
LIBERTY_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
FLOW_REPORT = FLOW_RESULTS=$(FLOW_RESULTS) FLOW_SDC=flow/lw_cal.sdc openroad -exit -no_init -threads 1 flow/report.tcl
flow:
	@rm -rf build/flow
	@mkdir -p build/flow
	@TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
	  > build/flow/flow.log 2>&1 || { tail -40 build/flow/flow.log; echo "the OpenROAD flow failed (build/flow/flow.log)"; exit 1; }
	@CORNER=slow LIBERTY=$(LIBERTY_HD)ss_100C_1v60.lib REPORT_FILE=build/flow/slow.rpt $(FLOW_REPORT) > build/flow/report_slow.log 2>&1 \
	  || { tail -20 build/flow/report_slow.log; exit 1; }
	@CORNER=fast LIBERTY=$(LIBERTY_HD)ff_n40C_1v95.lib REPORT_FILE=build/flow/fast.rpt $(FLOW_REPORT) > build/flow/report_fast.log 2>&1 \
	  || { tail -20 build/flow/report_fast.log; exit 1; }
	@CORNER=typical LIBERTY=$(LIBERTY_HD)tt_025C_1v80.lib REPORT_FILE=build/flow/typical.rpt LAYOUT_CHECKS=1 \
	  $(FLOW_REPORT) > build/flow/report_typical.log 2>&1 || { tail -20 build/flow/report_typical.log; exit 1; }

# The flow's figures as a command bench: violations, slacks, derate, the logic's power and the CPU time.
flow-bench:
	@mkdir -p build
	@/usr/bin/time -f '%U %S' -o build/flow-cpu.txt $(MAKE) --no-print-directory -s flow
	@$(PYTHON) -m leanwake.flowreport --timing build/flow/slow.rpt build/flow/fast.rpt --layout build/flow/typical.rpt \
	  --cpu build/flow-cpu.txt

# DR-9, outside CI: the routed lw_cal as kit cells in place of the d_cosim block (build/cells, from
# flow/cells_spice.py), timed over a 20 us slice of start-up at tt against the same slice with d_cosim.
# It reads the routed netlist of `make flow`.
CELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
logic-cells: netlists layouts rtl
	@test -s $(FLOW_RESULTS)/6_final.v || { echo "no $(FLOW_RESULTS)/6_final.v: run make flow first"; exit 1; }
	$(PYTHON) flow/cells_spice.py $(FLOW_RESULTS)/6_final.v $(CELL_SPICE) build/cells
	@for bench in logic_slice_cells logic_slice_cosim; do \
	  signoff sim signoff/cells/leanwake_cells.toml $$bench --corner tt --out build/logic-cells/$$bench || exit 1; \
	done
	@grep -h "Total analysis time\|digital_uw" -r build/logic-cells --include=run.log

# What CI runs: the Python tests, then `signoff run` whole on each configuration; the open list last.
check: netlists layouts rtl
	$(PYTHON) -m pytest -q tests
	@status=0; for cfg in $(CONFIGS); do signoff run $$cfg || status=1; done; \
	  echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

# what the project needs that a fresh machine of this kind lacks
deps:
	bash .ci/install

# decode_6mv at tt: the bits sent and decoded.
demo: deps
	$(MAKE) netlists layouts rtl
	signoff sim signoff/leanwake.toml decode_6mv --corner tt --out build/demo
	@grep -h "bits sent" -r build/demo --include=post.log

# The second review's strong wanted signal at tt, outside CI: 1001 at 10 mV, then at 36 mV peak.
STRONG_RUN := build/decode-strong/spec/decode_strong/tt
decode-strong: netlists layouts rtl
	signoff sim signoff/leanwake.toml decode_strong --corner tt --out build/decode-strong
	$(PYTHON) -m leanwake.decode $(STRONG_RUN)/dout.txt --burst-start 841.25e-6 --burst-start 961.25e-6 --vdd 1.8
	@grep -h "ready_time_us\|null_code\|overload_trips\|Total analysis time" $(STRONG_RUN)/run.log

# The second review's blocker that leaves after READY, at tt, outside CI: the deafness probe re-settles
# the chain and 1001 at 6 mV peak decodes after it.
LEAVING_RUN := build/decode-leaving/spec/decode_blocker_leaving/tt
decode-leaving: netlists layouts rtl
	signoff sim signoff/leanwake.toml decode_blocker_leaving --corner tt --out build/decode-leaving
	$(PYTHON) -m leanwake.decode $(LEAVING_RUN)/dout.txt --burst-start 2453.75e-6 --vdd 1.8
	@grep -h "ready_time_us\|overload_us\|after_ready_us\|probe_us\|ready_third_us\|probe_resettled\|out2_probe_mv\|Total analysis time" $(LEAVING_RUN)/run.log

# Slow mode end to end at tt, outside CI: calibration, then 1001 at 5 kb/s and 6 mV peak (hours of CPU).
SLOW_RUN := build/decode-slow/spec/decode_slow/tt
decode-slow: netlists layouts rtl
	signoff sim signoff/leanwake.toml decode_slow --corner tt --out build/decode-slow
	$(PYTHON) -m leanwake.decode $(SLOW_RUN)/dout.txt --burst-start 1101.25e-6 --chip 100e-6 --vdd 1.8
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
PLOT_BENCHES := bbamp_loop slicer_trim model
plots: netlists layouts rtl
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@for bench in $(PLOT_BENCHES); do \
	  signoff sim signoff/leanwake.toml $$bench --corner tt,slow_cold,fast_hot --out build/plots/$$bench || exit 1; \
	done
	$(PYTHON) -m leanwake.plots build/plots
	for cell in lw_detpair lw_bbamp; do $${PYTHON_EXE:-python3} layout/plot_layout.py $$cell || exit 1; done

clean:
	rm -rf build
