# ============================================================================
# config.mk  stock-flow settings of the sequencer on sky130hd
# ============================================================================

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export PROJECT_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export LIB_ROOT        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_ROOT)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_ROOT)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# Repair
export HOLD_SLACK_MARGIN = 0.1

# Tie cell padding
export PRE_DETAIL_PLACE_TCL             = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL                      = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(PROJECT_ROOT)/flow/tie_padding.tcl
