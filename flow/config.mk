# ==============================================================================
# config.mk   OpenROAD flow settings of the wake-up sequencer
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = applmv_seq
export DESIGN_NICKNAME = applmv_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/applmv_seq.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Plain fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
