# TDC logic in the stock ihp-sg13g2 flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = tdc_logic
export DESIGN_NICKNAME = tdc_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/tdc_logic.sv
export SDC_FILE = $(FLOW_DIR)/tdc_logic.sdc

# Give ABC the clk period, which the flow would read from the SDC's first -period as 0
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Repair at both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Keep clock tree leaves within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build a tree for the readout's gated clock alone
# Each tick drives one counter register, and each ripple clock one register, so a tree there only
# adds buffers that switch at the ring rate. clk drives the clock gate and six synchroniser
# registers, which need no tree, and a tree there was balanced against the gated one with delay
# buffers that switched through every conversion. The builder stops at the clock gate, so the
# gated clock is named as a root of its own. The flow's CTS_ARGS replaces all of its own arguments.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -clk_nets readout_clock

# Put tracks on the cells' grid, and leave decap cells out of the fill
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Hold the ripple clocks' inverters through every stage
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_clock_inverters.tcl
