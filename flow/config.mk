# Flow configuration of the test logic

# Design
export DESIGN_NAME = sar_test
export DESIGN_NICKNAME = sar_test
export PLATFORM = sky130hd
SAR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(SAR_FLOW_DIR)/../rtl/sar_test.sv)
export SDC_FILE = $(SAR_FLOW_DIR)/sar_test.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, both repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45
