# ramp_ctrl on the stock OpenROAD-flow-scripts flow, IHP SG13G2

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ramp_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/ramp_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/ramp_ctrl.sdc

# The flow erases SDC_FILE before its hooks run, so the post-CTS hook finds it here.
export RAMP_CTRL_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# About 30 registers and their logic: a small core keeps the run short.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, once the port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# Routing
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
