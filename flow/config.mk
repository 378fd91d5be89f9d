# jiafrac_ctrl on the stock ihp-sg13g2 flow

export DESIGN_NAME = jiafrac_ctrl
export DESIGN_NICKNAME = jiafrac_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(JIAFRAC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(JIAFRAC_ROOT)/flow/jiafrac_ctrl.sdc

# Time both Liberty corners during repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Keep decap cells out of the fill, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Leaves of the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' own grid
export MAKE_TRACKS = $(JIAFRAC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(JIAFRAC_ROOT)/flow/fastroute.tcl
