export DESIGN_NAME = osc_check
export DESIGN_NICKNAME = osc_check
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/osc_check.sv
export SDC_FILE = $(DESIGN_DIR)/osc_check.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.48
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
