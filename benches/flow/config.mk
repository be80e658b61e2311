# Controller flow settings

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROAVEL_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export PLATFORM = asap7
export DESIGN_NAME = roavel_ctrl
export DESIGN_NICKNAME = roavel_ctrl

# Read the SystemVerilog with the slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(ROAVEL_ROOT)/rtl/*.sv))
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Synthesise at the slow corner
export CORNER = WC

# Leave the increments to ABC, because the kit's half adders are too weak for ckdiv2
export ADDER_MAP_FILE =

# Time and repair both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/final_corners.tcl

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
