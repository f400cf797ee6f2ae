CTRL_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = tsense_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(CTRL_DIR)/../rtl/tsense_ctrl.sv
export SDC_FILE           = $(CTRL_DIR)/tsense_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# CORNERS
# Slowest and fastest sky130_fd_sc_hd Liberty in the PDK: ss at -40 C and 1.28 V, whose registers
# are the slowest of every view, and ff at -40 C and 1.95 V, whose registers are the fastest.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# REPAIR AND ROUTE
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1
