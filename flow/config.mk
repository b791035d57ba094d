# Rowvane logic on asap7
export PLATFORM = asap7
export DESIGN_NAME = rowvane_logic
export DESIGN_NICKNAME = rowvane_logic

# Sources the benches simulate
export ROWVANE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(sort $(wildcard $(ROWVANE_ROOT)/rtl/*.sv))
export SDC_FILE = $(ROWVANE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis corner
# The platform synthesises at the fast library by default, so synthesis is pointed at the slow one.
export CORNER = WC

# Repair corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
