# ==============================================================================
# config.mk : ORFS settings for islet_trim on sg13g2_stdcell
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export ISLET_SDC := $(FLOW_DIR)/islet_trim.sdc

export DESIGN_NAME        = islet_trim
export DESIGN_NICKNAME    = islet_trim
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/islet_trim.sv)
export SDC_FILE           = $(ISLET_SDC)
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The platform's TopMetal1 and TopMetal2 stripes repeat every 75.6 um in x
# and y, so the core is 100 um on a side to hold one stripe of each.

export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.60

# ------------------------------------------------------------------------------
# Timing corners and repair
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree as well.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
# The platform's tracks miss the cells' grid; these pitches match it.

export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
