# ------------------------------------------------------------------------------
# config.mk
# Stock-flow settings of the sinc3 decimator on ihp-sg13g2
# ------------------------------------------------------------------------------

DECIMATOR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
DECIMATOR_ROOT := $(abspath $(DECIMATOR_FLOW)/../..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sinc3_decimator
export DESIGN_NICKNAME    = decimator
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DECIMATOR_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE           = $(DECIMATOR_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The stock flow repairs one corner unless both are given
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.6

# ---------------------------------------------------------------- clock tree
# The Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- routing
# The platform tracks miss the cell grid, so they are redrawn at the cell pitches
export MAKE_TRACKS        = $(DECIMATOR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(DECIMATOR_FLOW)/fastroute.tcl

# Fillers without the platform's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
