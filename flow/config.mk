# hanoc_ctrl on sky130hd, for the stock ORFS flow (make DESIGN_CONFIG=this file)
HANOC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HANOC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hanoc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(HANOC_FLOW_DIR)/../rtl/hanoc_ctrl.sv)
export SDC_FILE = $(HANOC_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# signoff corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HANOC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(HANOC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
# With the default 1 um margin the PDN's edge strap came within spacing of the met3 pins on the
# right side (four met3 spacing violations after detailed routing), so we leave 4 um.
export CORE_MARGIN = 4
