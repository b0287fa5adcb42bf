PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = paltick_logic
export DESIGN_NICKNAME = paltick_logic
export PLATFORM = asap7

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(shell grep -v '^\s*\(#\|$$\)' $(PROJECT_ROOT)/rtl/logic.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export PALTICK_SDC = $(SDC_FILE)

# Regular-vt is the primary library, so it sets the tap, tie, filler and hold cells. Synthesis
# maps to all three, and every repair swaps cells to a lower threshold where setup needs it.
export ASAP7_USE_VT = RVT LVT SLVT

# The filter's half-cycle path from the falling-edge tdc sample to the fine lines misses the
# slow corner with the platform's ripple full-adder mapping.
export ADDER_MAP_FILE =

# the platform's default corner is the fast one
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# timing repair after the tree, once the port budgets follow it. The setup margin covers the
# step from global-route estimates to the extracted routing on the tdc-to-fine-line path.
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
