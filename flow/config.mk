# ----------------------------------------------------------------------------
# config.mk    ORFS configuration of the wake sequencer
# ----------------------------------------------------------------------------

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME   = sequencer
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The core starts on a site and a row (42 sites, 6 rows) so that the tracks
# meet the cell pins. The power ring needs a 20 um margin and a core of at
# least 100 um.
export DIE_AREA      = 0 0 141.12 147.42
export CORE_AREA     = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and routing
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FASTROUTE_TCL    = $(PROJECT_DIR)/flow/fastroute.tcl

# Fill goes in after detailed routing, so only cells with nothing but their
# rails are used. Decap cells carry Metal1 inside the row that routed wires
# may already cross.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export NUM_CORES = 2
export OR_SEED   = 2261
