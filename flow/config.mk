# Calibration logic through the stock ORFS flow on ihp-sg13g2
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))

export DESIGN_NAME = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_logic.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/cal_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Repair sees the slow and the fast Liberty together, with the platform's own lists.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring needs a core of about 100 um, 20 um inside the die, far more than the
# 200 or so cells need.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# Clock tree
# Liberty allows a fanout of 8, which binds the clock tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Decap cells break rule M1.b, so the gaps get fill cells only.
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
