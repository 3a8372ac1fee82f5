# ============================================================================
# config.mk -- OpenROAD flow settings for rail_ctrl
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = rail_ctrl
export DESIGN_NICKNAME = rail_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(FLOW_DIR)/../logic/rail_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/rail_ctrl.sdc
export RAIL_CTRL_SDC   = $(SDC_FILE)

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ---------------------------------------------------------------- corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and its root alike.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- route and finish
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
