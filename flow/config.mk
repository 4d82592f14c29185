# sumtrim_cal on IHP SG13G2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sumtrim_cal
export DESIGN_NICKNAME = sumtrim_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sumtrim_cal.sv)
export SDC_FILE = $(FLOW_DIR)/sumtrim_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Repair at both library corners, with some hold margin, because the stock flow repairs one corner.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree too. With 100 um between buffers the root drove 16.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Re-read the SDC once the tree is built, so that port delays count from the mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SUMTRIM_SDC = $(FLOW_DIR)/sumtrim_cal.sdc

# Fill with plain filler cells, because decap cells added after routing are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
