# pll_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME), run by `make flow`
export PLATFORM         = asap7
export DESIGN_NAME      = pll_ctrl
export DESIGN_NICKNAME  = pll_ctrl

FLOW_DIR               := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
# slang takes every file at once, the package among them
export VERILOG_FILES    = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE         = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis maps at the slow corner; placement, the tree and routing repair at both
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)
# ps: hold repaired with a margin, so that routing's small detours leave it met
export HOLD_SLACK_MARGIN = 20

# A small block (4574 cells from synthesis, then 621 tie cells and 338 hold buffers): a square core at 50% and
# room for the router
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.6
