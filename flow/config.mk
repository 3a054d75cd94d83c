FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCE)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lw_cal
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_ROOT)/build/flow
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lw_cal.sv $(PROJECT_ROOT)/rtl/lw_clock_gate.sv
export SDC_FILE = $(FLOW_SOURCE)/lw_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's nearest Liberty outside 1.62 to 1.98 V and 0 to 70 C: ss at 1.60 V and 100 C, and its
# fastest, ff at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# At 800 kHz the clock tree's own power outweighs its speed: small clock buffers only.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# The stock CTS balanced the always-on branch against the two gated ones with 12 delay buffers and loaded
# the trees with dummy cells, all switching every clock. Neither is inserted, and the skew is left to the
# hold repair, which costs buffers on data paths that rarely switch.
# Only the sequence's clock gets a tree: the ungated clock and the other gates' outputs drive three to
# twelve sinks each, and the trees CTS built for them switched at every clock for no timing gain.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
  -root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
  -clk_nets sequence_clk

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Abutting cells whose li1 pins share a net left a non-sufficient-overlap marker in check_drc that the
# router's own count missed: one site between cells avoids it.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1

export NUM_CORES = 2
export OR_SEED = 7
