# adapt on ihp-sg13g2, the kit's stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = adapt
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/adapt_search.sv $(RTL_DIR)/adapt.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/adapt.sdc

# The platform reads the period from the SDC's text and misses a variable.
# ABC maps for the typical corner, and the deepest register paths take about
# a whole period at the slow one, so it is given half the strobe's period.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# SDC_FILE is gone by the later steps, so the hooks take this one
export ADAPT_SDC = $(FLOW_DIR)/adapt.sdc

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
# Rebuffering strung 37 buffers in series on one state bit's net (4.3 ns at
# the slow corner), so setup repair sizes, swaps, clones and splits only.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone,split

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# After the repair that follows global routing, the incremental global route
# reports congestion that a full global route of the same placement does not
# have (no overflow at 15% usage), so that repair is skipped. Timing is
# repaired after the clock tree.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/sdc_again.tcl

# fill after routing, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack, power, antennas and unrouted nets
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
