# vigil_cal through ORFS on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = vigil_cal
export DESIGN_NICKNAME = vigil_cal
export PLATFORM = ihp-sg13g2

# design
export VERILOG_FILES = $(PROJECT_DIR)/rtl/vigil_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/vigil_cal.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The TopMetal rings need the platform's 17.5 um margin, so the core is
# kept small and the die is mostly ring.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# finish
# The platform's fill list has decap cells, which have not come out clean in
# this kit's flow, so only fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
