# ==============================================================================
# config.mk  controller settings for the stock OpenROAD flow
# ==============================================================================
# FLOW_ROOT is the project's root, set by flow/run.sh.

export DESIGN_NAME     = controller
export DESIGN_NICKNAME = controller
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The platform's SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V,
# -40 C) are timed and repaired together.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_ROOT)/flow/fastroute.tcl
export PDN_TCL          = $(FLOW_ROOT)/flow/pdn.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too, so leaves take at
# most 8 sinks. Timing repair moves after the tree (post_cts.tcl), where the
# SDC is read again with the built tree.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/flow/post_cts.tcl
export CONTROLLER_SDC         = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------
# Filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------
# Counts, not times: an unfinished repair or route shows as slack or violations.
export DETAILED_ROUTE_END_ITERATION = 64
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
export MAX_REPAIR_TIMING_ITER       = 20
