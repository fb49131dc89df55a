export DESIGN_NAME     = tavac_control
export DESIGN_NICKNAME = tavac_control
export PLATFORM        = sky130hd

export TAVAC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(TAVAC_FLOW_DIR)/../rtl/tavac_control.sv
export SDC_FILE      = $(TAVAC_FLOW_DIR)/constraint.sdc

# timing corners
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# without -noabc, adders on sky130hd become slow ripple chains
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
export OR_SEED           = 1
