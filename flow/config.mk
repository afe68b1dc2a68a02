# ============================================================================
#  config.mk  stock-flow settings of pll_ctrl on IHP SG13G2
# ============================================================================

NAMLC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NAMLC_ROOT := $(abspath $(NAMLC_FLOW)/..)
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
#  Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = pll_ctrl
export DESIGN_NICKNAME    = pll_ctrl
export PLATFORM           = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(NAMLC_ROOT)/rtl/*.sv))
export SDC_FILE           = $(NAMLC_FLOW)/constraints.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script finds the
# constraints under a name of its own.
export NAMLC_SDC          = $(SDC_FILE)

# ----------------------------------------------------------------------------
#  Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
#  Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(NAMLC_FLOW)/tracks.tcl

# ----------------------------------------------------------------------------
#  Clock tree
# ----------------------------------------------------------------------------

# The kit's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(NAMLC_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
#  Routing and finish
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(NAMLC_FLOW)/fastroute.tcl

# Decap cells placed before detailed routing break it, so only fillers.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# The grid's drop analysis is not needed for the logic and costs time.
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
