# ORFS configuration of the March C- engine (BIST_ROOT and BIST_SDC come from flow/bist.sh)
export DESIGN_NAME = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BIST_ROOT)/rtl/march_bist.sv $(BIST_ROOT)/rtl/clock_gate.sv
export SDC_FILE = $(BIST_SDC)

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# clock tree
# Small buffers are enough for 45 registers at 50 MHz and keep the idle power down.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The stock tree-stage repair runs before the port delays are moved onto the
# built tree, so we skip it and repair in our own post-tree hook instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_ROOT)/flow/bist_post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(BIST_ROOT)/flow/bist_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(BIST_ROOT)/flow/bist_padding.tcl
export PRE_CTS_TCL = $(BIST_ROOT)/flow/bist_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BIST_ROOT)/flow/bist_padding.tcl
