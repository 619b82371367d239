export DESIGN_NAME     = nepra_seq
export DESIGN_NICKNAME = nepra_seq
export PLATFORM        = sky130hd

NEPRA_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(NEPRA_FLOW_DIR)/../rtl/nepra_seq.sv)
export SDC_FILE      = $(NEPRA_FLOW_DIR)/nepra_seq.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# slow and fast corners at the vddl of slow_cold and fast_hot
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# each corner's worst slacks into reports/.../6_corners.rpt
export POST_FINAL_REPORT_TCL = $(NEPRA_FLOW_DIR)/corners.tcl

# two of the machine's cores
export NUM_CORES = 2
