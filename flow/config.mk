export DESIGN_NAME     = logmap_sequencer
export DESIGN_NICKNAME = logmap_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/logmap_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/logmap_sequencer.sdc

# ORFS unsets SDC_FILE before clock tree synthesis
export LOGMAP_SDC = $(SDC_FILE)

# corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# clock tree
# The tree is built from small buffers, because at 160 kHz its switching power
# matters and its skew does not: the stock clkbuf_16 tree doubled the clock
# power of the sequencer.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

# every legalisation pads conb_1
export PRE_DETAIL_PLACE_TCL             = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(DESIGN_DIR)/padding.tcl
