export DESIGN_NAME = tune_sar
export DESIGN_NICKNAME = tune_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/tune_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tune_sar.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export SYNTH_ARGS = -noabc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
