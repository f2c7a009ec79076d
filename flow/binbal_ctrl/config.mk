# binbal_ctrl through the stock ORFS flow on ihp-sg13g2
export DESIGN_NAME = binbal_ctrl
export DESIGN_NICKNAME = binbal_ctrl
export PLATFORM = ihp-sg13g2

CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(CTRL_FLOW_DIR)/../../rtl/binbal_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The stock grid puts TopMetal2 straps 13.6 um in at a 75.6 um pitch, which needs a
# core about 60 um wide, so the core is far larger than the cells.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# The flow repairs only the corners it loads, so it gets both ends.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The Liberty fanout limit of 8 binds the tree too, so leaves are clustered by eight.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree by our own step, with the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
