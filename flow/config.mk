# fracn_logic through the stock ORFS flow on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_DIR := $(abspath $(FLOW_DIR)/../logic)

export DESIGN_NAME = fracn_logic
export DESIGN_NICKNAME = fracn_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/sdm.sv $(LOGIC_DIR)/mmd.sv $(LOGIC_DIR)/fracn_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/fracn_logic.sdc

# Repair at both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed as fill break the rules, so fill with plain fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 7
