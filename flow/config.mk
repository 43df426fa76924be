# =============================================================================
# config.mk  ORFS configuration of the band-select logic
# =============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = raglo_trim_production
export PLATFORM    = ihp-sg13g2

# -----------------------------------------------------------------------------
# Sources and constraints
# -----------------------------------------------------------------------------

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/raglo_trim.sv $(FLOW_DIR)/raglo_trim_production.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/raglo_trim.sdc

# ABC maps against the fastest clock, fb_div, not the first one it finds.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# Repair runs against both supply ends of the macro at once, so hold is
# fixed at the fast corner and setup at the slow one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on clock nets too, so leaf clusters
# stay at 8 sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

# The platform's tracks miss the cell grid. These follow the 0.48 um site
# width and the 0.42 um row pitch.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers go in after detailed routing, which never checks them, so the
# platform's decap cells are left out and only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
