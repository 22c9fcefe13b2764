# Sequencer on ihp-sg13g2, run with the stock flow from outside its tree (flow/run.py)

JUJRAD_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(JUJRAD_FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(JUJRAD_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both Liberty corners are loaded, so every repair and report sees slow and fast together.
export CORNERS = slow fast

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cells' grid, which makes routing slow.
export MAKE_TRACKS = $(JUJRAD_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(JUJRAD_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, clock nets too. At a buffer distance of 100 um the root drove 16 buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port budgets count from the built tree, so the stock repair after CTS is replaced by our own,
# which sources the SDC again once the tree exists. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JUJRAD_FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05

# Fillers only: the platform's decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
