FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/cal_sar.sv)
export SDC_FILE = $(FLOW_DIR)cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corners.tcl

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65
# The period is 2 us, so timing- and routability-driven placement only cost time.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
