# ==============================================================================
# config.mk : OpenROAD flow settings of olavex_decimator
# ==============================================================================
export DESIGN_NAME     = olavex_decimator
export DESIGN_NICKNAME = olavex_decimator
export PLATFORM        = ihp-sg13g2

export OLAVEX_ROOT    ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES   = $(OLAVEX_ROOT)/rtl/olavex_decimator.sv
export SDC_FILE        = $(OLAVEX_ROOT)/flow/olavex_decimator.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 200000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Both Liberty corners are loaded, so that setup is repaired at the slow one
# and hold at the fast one.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.15

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# A sparse core shortens detailed routing.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45
export MAKE_TRACKS      = $(OLAVEX_ROOT)/flow/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Timing repair after the tree runs from POST_CTS_TCL, which reads the SDC
# again under a name of its own because SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(OLAVEX_ROOT)/flow/post_cts.tcl
export OLAVEX_DECIMATOR_SDC   = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(OLAVEX_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
