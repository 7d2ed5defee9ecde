FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# outputs under the project, never under FLOW_HOME
export WORK_HOME = $(PROJECT_DIR)/build/flow
export NUM_CORES = 1

# both Liberty corners, so that repair sees the slow setup and the fast hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold buffers leak in power-down, so repair stops 20 ps past the constraints' own 50 ps hold uncertainty
export HOLD_SLACK_MARGIN = 0.02

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the ports meet the channel's own level shifters inside the macro, so they take no buffers, which would
# leak in power-down
export DONT_BUFFER_PORTS = 1

# clock tree on the gated clock alone, of the smallest buffer that holds the Liberty fanout limit of 8. clk
# itself drives the gate, the pd synchroniser and sleep with no buffer, because it is the clock that runs in
# power-down
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 \
  -buf_list sg13g2_buf_2 -clk_nets gated_clk

# repair after the tree, with the port constraints read again against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# corner slack and power for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
