# Sequencer on the stock ORFS flow, ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = lf_sequencer
export DESIGN_NICKNAME = lf_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/lf_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/lf_sequencer.sdc

# slow and fast libraries
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# small die
# The stock power grid needs about 54 um of core for one set of TopMetal stripes.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# hold repair margin
export HOLD_SLACK_MARGIN = 0.05

# clock tree
# Liberty's fanout limit of 8 binds the tree too, so each leaf cluster stays within 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks and global routing
# The platform's tracks miss the cells' grid. These follow the 0.48 by 0.42 um cell grid.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap
# Decap cells carry Metal1 inside the cell and would be placed after routing,
# where the router never checks them, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
