# =============================================================================
# raglo_synth_logic.mk  ORFS configuration of the loop logic
# =============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = raglo_synth_logic
export PLATFORM    = ihp-sg13g2

# -----------------------------------------------------------------------------
# Sources and constraints
# -----------------------------------------------------------------------------

export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/rtl/, \
                              raglo_trim.sv raglo_sdm.sv mmd_back.sv raglo_synth_ctl.sv raglo_synth_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/raglo_synth_logic.sdc

# ABC maps against clk_out, the fastest clock.
export ABC_CLOCK_PERIOD_IN_PS = 1333

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
