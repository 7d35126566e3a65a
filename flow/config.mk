FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_sar.sdc
export TRIM_SAR_SDC = $(SDC_FILE)

# Timing corners. At 1.40 V the cells are slower cold than hot: on the routed block the worst
# setup path (TRIM_EN to TRIM_CODE[4]) takes 5.2 ns at ss_n40C_1v40 against 3.2 ns at
# ss_100C_1v40. At 1.95 V ff_n40C_1v95 gives the least hold slack (0.304 ns against 0.316 ns).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Timing repair after the tree runs in post_cts.tcl, once the port budgets follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
