# Column logic in the stock ORFS flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = column_logic
export DESIGN_NICKNAME = column_logic

export VERILOG_FILES = $(PROJECT_DIR)/rtl/column_logic.sv
export SDC_FILE = $(FLOW_DIR)/column_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Stripe of the column pitch, 105 rows of 47 sites. The rows snap to
# multiples of the 3.78 um row height from the origin, so the die starts
# 1.26 um below the first row to keep its margins near 1 um.
export DIE_AREA = 0 2.52 24.64 401.94
export CORE_AREA = 0.96 3.78 23.52 400.68
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export PLACE_DENSITY_LB_ADDON = 0.2

# Put the pins on the stripe's ends, since its sides abut the next column's.
# Keep them clear of the TopMetal1 straps (centred at 4.96 and 19.52 um),
# because the straps' via stacks in the end rows leave the pins' Metal2 too
# little room.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* \
    -exclude top:3-7 -exclude bottom:3-7 -exclude top:17.5-21.5 -exclude bottom:17.5-21.5

# Clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export NUM_CORES ?= 2
