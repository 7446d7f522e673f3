export DESIGN_NAME = dll_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dll_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# TIMING CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL          = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl

# REPAIR
# The port delays count from the built tree, so timing is repaired once the SDC has been read again after CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export FLOW_CONSTRAINTS       = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100
