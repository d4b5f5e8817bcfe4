export DESIGN_NAME = skiaz_ctrl
export DESIGN_NICKNAME = skiaz_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(ROOT_DIR)/rtl/skiaz_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners, the kit's views nearest the 1.62 to 1.98 V and -40 to 85 C range
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.45

# repair
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# run
export NUM_CORES = 2
export OR_SEED = 42

# per-corner slack, period and derate for scripts/flow.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
