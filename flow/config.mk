export DESIGN_NAME = ring_monitor_logic
export DESIGN_NICKNAME = ring_monitor_logic
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/ring_monitor_logic.sdc
# ABC would take the first period of the SDC, the 50 ns reference.
export ABC_CLOCK_PERIOD_IN_PS = 8000

# CORNERS
# Timing repair sees both corners at once, so hold is fixed at the fast one
# and setup at the slow one.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill, because they are not clean after
# detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
