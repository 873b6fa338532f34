# wake_corr on sky130hd

export DESIGN_NAME = wake_corr
export DESIGN_NICKNAME = wake_corr
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wake_corr.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# repair at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# The SDC counts port delays from the mean clock arrival, which exists only once the tree is built,
# so timing is repaired after CTS by post_cts.tcl, which sources the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export WAKE_CORR_SDC = $(SDC_FILE)

# fixed seed, two cores
export OR_SEED = 7
export NUM_CORES = 2
