# Controller on sg13g2_stdcell

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/controller.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export CONTROLLER_SDC = $(FLOW_DIR)/constraint.sdc

# The stock Verilog reader stops at the int' cast of the calibration tail
export SYNTH_HDL_FRONTEND = slang

# Map for area, because every cell costs detailed-routing time and setup has margin at 10 ns
export ABC_AREA = 1

# Liberty corners
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export CORE_UTILIZATION = 45

# Spread the cells and keep a site free beside each, so that the router reaches the
# Metal1 pins with fewer conflicts
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree, repaired after the SDC is read again
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
