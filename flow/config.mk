# ----------------------------------------------------------------------------
# config.mk  stock-flow settings for the March C- controller
# ----------------------------------------------------------------------------

export DESIGN_NAME        = march_cminus
export DESIGN_NICKNAME    = march_cminus
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/march_cminus.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# ============================================================================
# Corners
# ============================================================================

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05

# ============================================================================
# Floorplan and placement
# ============================================================================

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/make_tracks.tcl

# fill without the platform's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ============================================================================
# Clock tree and timing repair
# ============================================================================
# The port budgets count from the built tree, so timing is repaired after
# the SDC is read again in POST_CTS_TCL. SDC_FILE is unset by then.

export CTS_CLUSTER_SIZE        = 8
export CTS_BUF_DISTANCE        = 100
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(PROJECT_ROOT)/flow/post_cts.tcl
export CONTROLLER_SDC          = $(PROJECT_ROOT)/flow/constraint.sdc

# ============================================================================
# Routing
# ============================================================================

export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/fastroute.tcl
