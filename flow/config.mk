# Trim logic on sky130hd

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/trim_sar.sv
export SDC_FILE = flow/trim_sar.sdc
export TRIM_SAR_SDC = flow/trim_sar.sdc

# slow and fast Liberty for repair
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Map the set flops as reset flops with inverters, because the set flops need
# about 1.3 ns from clock to Q at the slow corner and code[5] resets to 1.
# dfbbn is listed too, or yosys uses it behind a clock inverter instead.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*

# Buffer the inputs only. An output buffer takes 0.2 ns of the 0.8 ns that
# code and done have at the slow corner, and the flops drive the port load.
export BUFFER_PORTS_ARGS = -inputs

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree with the SDC read again, so that the port delays
# count from the built clock tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl
