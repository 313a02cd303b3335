# Logic flow settings
export DESIGN_NAME = truce_top
export DESIGN_NICKNAME = truce_top
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(TRUCE_ROOT)/rtl/*.sv))
export SDC_FILE = $(TRUCE_ROOT)/flow/truce_top.sdc

# Leave adders to ABC, because the platform's ripple adders made the loop counter the slowest path
export ADDER_MAP_FILE :=

# Time and repair at the slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Spread the core for the router
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# Leave 4 um between the core and the pins. With the default 1 um, a met4 strap that lands at the core's
# right edge puts its met3 via pads against the met3 pins there, and the detailed router never clears them.
export CORE_MARGIN = 4

# Keep a site free on each side of every cell for pin access
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair both corners with margin
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair timing only once the tree is built, because the input delays follow it
export TRUCE_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRUCE_ROOT)/flow/post_cts.tcl

# Set up global routing
export PRE_GLOBAL_ROUTE_TCL = $(TRUCE_ROOT)/flow/pre_global_route.tcl
export FASTROUTE_TCL = $(TRUCE_ROOT)/flow/fastroute.tcl
