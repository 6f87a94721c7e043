export SABSAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SABSAR_SDC = $(SABSAR_FLOW)/sar_ctrl.sdc

export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SABSAR_FLOW)/../rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SABSAR_SDC)

# kit liberty at both ends of the range, so the flow repairs setup and hold where they bind
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SABSAR_FLOW)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# timing repair after the tree, with the ports timed against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SABSAR_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# routing
export FASTROUTE_TCL = $(SABSAR_FLOW)/fastroute.tcl

# decap cells placed before detailed routing break its rules, so fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
