# pll_ctrl through OpenROAD-flow-scripts on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = pll_ctrl
export PLATFORM    = ihp-sg13g2

# RTL and constraints
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Both corners are timed and repaired in one session. The platform already lists
# sg13g2_stdcell_slow_1p08V_125C.lib and sg13g2_stdcell_fast_1p32V_m40C.lib under
# SLOW_LIB_FILES and FAST_LIB_FILES, and synthesis maps to the typical library.
export CORNERS           = slow fast

# Hold repaired with 0.1 ns to spare
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's 17.5 um margin puts the power ring's via stacks 0.2 um from pins on the die
# edge, and the detailed router then spent about three minutes on one Metal3 spacing violation.
# 25 um keeps them clear.
export CORE_MARGIN = 25

# A site of padding on each side eases pin access between neighbours. It halved the time of
# pin access and cut the detailed router's CPU by about a quarter.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The Liberty fanout limit of 8 also holds on the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, and 30 % of each layer held back in global routing
# so that the detailed router finds room
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, which are not clean when placed after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
