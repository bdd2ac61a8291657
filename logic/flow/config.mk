# slicer_ctrl through the stock flow on ihp-sg13g2: two corners, 800 MHz, the kit's traps.
# Read by logic/flow.sh, which sets WORK_HOME (its work folder) and NUM_CORES (2 at most).
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = slicer_ctrl
export DESIGN_NICKNAME = slicer_ctrl
export PLATFORM = ihp-sg13g2

# sources, read by slang
export VERILOG_FILES = $(LOGIC_DIR)/trim_search.sv $(LOGIC_DIR)/slicer_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is erased after synthesis; the clock tree's hook reads this one
export SLICER_SDC = $(FLOW_DIR)/constraint.sdc

# corners: slow 1.08 V 125 C, fast 1.32 V -40 C; synthesis maps against the slow one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# tracks on the cells' grid, and 30 % of each layer held back in global routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# The flow repairs both corners in one session; the margins cover the routed extraction.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# fill cells without decaps (decaps break M1.b), placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_detail_route.tcl

# the detailed router's seed, the flow's only one
export OR_SEED = 1
