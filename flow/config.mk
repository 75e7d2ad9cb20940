export DESIGN_NAME = sar_cal
export PLATFORM    = ihp-sg13g2

SAR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(SAR_FLOW_DIR)/../rtl/sar_cal.sv)
export SDC_FILE      = $(SAR_FLOW_DIR)/constraint.sdc

# slow and fast corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SAR_FLOW_DIR)/make_tracks.tcl

# timing repair
export HOLD_SLACK_MARGIN  = 0.1

# clock tree
# The Liberty fanout limit of 8 binds the tree too, so the leaf clusters stay
# at 8 sinks and the root gets buffers at a fixed distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL       = $(SAR_FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(SAR_FLOW_DIR)/fill.tcl

# Decap cells are left out of the fill, and the fill is placed before
# detailed routing, so that the router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
