# ------------------------------------------------------------------------------
# config.mk  Stock OpenROAD flow settings for tp_seq
# ------------------------------------------------------------------------------

export DESIGN_NAME     = tp_seq
export DESIGN_NICKNAME = tp_seq
export PLATFORM        = sky130hd

export SEQ_FLOW_DIR  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES  = $(SEQ_FLOW_DIR)../../rtl/tp_seq.sv
export SDC_FILE       = $(SEQ_FLOW_DIR)constraint.sdc

# Slow and fast corners
SEQ_LIB_DIR          := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.50

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
