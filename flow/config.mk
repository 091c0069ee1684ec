# =============================================================================
# config.mk  Controller design settings for the stock ORFS flow
# =============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME       = fagra_ctrl
export PLATFORM          = ihp-sg13g2
export VERILOG_FILES     = $(FLOW_DIR)/../rtl/fagra_ctrl.sv
export SDC_FILE          = $(FLOW_DIR)/fagra_ctrl.sdc

# -----------------------------------------------------------------------------
# Timing corners
# -----------------------------------------------------------------------------
# The slow and fast Liberty stand at 1.08 V and 1.32 V, the logic supply's
# corners, and at 125 C and -40 C, beyond the 0 to 70 C range.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The platform's power ring needs a core of about 100 um and 20 um of die
# around it, so the cells fill under a quarter of the core.
export DIE_AREA          = 0 0 140 140
export CORE_AREA         = 20 20 120 120
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree and routing
# -----------------------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# Decap cells break the kit's rule M1.b, so fill with filler cells alone.
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL          = 1
