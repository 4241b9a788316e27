# ------------------------------------------------------------------------------
# config.mk   ORFS settings of the SAR trim logic
# ------------------------------------------------------------------------------

flow_folder := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
project     := $(patsubst %/,%,$(dir $(flow_folder)))

export DESIGN_NAME     = sar_trim
export DESIGN_NICKNAME = sar_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(project)/rtl/sar_trim.sv
export SDC_FILE      = $(flow_folder)/constraint.sdc

# ==============================================================================
# Corners
# ==============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# The SDC that the flow writes after each step has lost the derate, so it is
# set again in this file, which every step sources right after its SDC.
export LAYER_PARASITICS_FILE = $(flow_folder)/parasitics.tcl

# ==============================================================================
# Floorplan
# ==============================================================================

# The power ring sits in the 20 um margin, and the TopMetal stripes need a
# core of 100 um or more.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

export PLACE_DENSITY = 0.45
export MAKE_TRACKS   = $(flow_folder)/make_tracks.tcl

# ==============================================================================
# Clock tree
# ==============================================================================

# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ==============================================================================
# Route and fill
# ==============================================================================

export FASTROUTE_TCL = $(flow_folder)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED       = 42
