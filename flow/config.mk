# ==============================================================================
# config.mk  OpenROAD flow settings of the wake-up sequencer
# ==============================================================================

export DESIGN_NAME       = wake_sequencer
export DESIGN_NICKNAME   = wake_sequencer
export PLATFORM          = ihp-sg13g2

export PROJECT_ROOT     ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES     = $(PROJECT_ROOT)/rtl/synchroniser.sv \
                           $(PROJECT_ROOT)/rtl/wake_sequencer.sv
export SDC_FILE          = $(PROJECT_ROOT)/flow/wake_sequencer.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6

# Pins go on the top and bottom edges. A Metal3 pin on a side edge met the
# via stacks of the ring and held one spacing error through eight rounds of
# detailed routing.
export PLACE_PINS_ARGS   = -exclude left:* -exclude right:*

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree, so leaves are clustered by 8.

export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
# The platform's tracks miss the cell grid, so the flow gets its own pitches.
# Decap cells are left out of the fill.

export MAKE_TRACKS       = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL     = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL          = 0
export OR_SEED           = 7
