LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = testmode
export DESIGN_NICKNAME = testmode
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/testmode.sv
export SDC_FILE = $(LOGIC_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Two threads, so that the flow leaves cores to the simulations beside it
export NUM_CORES ?= 2
