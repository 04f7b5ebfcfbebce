# pocket_tick_trim on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = pocket_tick_trim
export DESIGN_NICKNAME = pocket_tick_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/logic/pocket_tick_trim.sv
export SDC_FILE = $(FLOW_DIR)/pocket_tick_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Clock tree
# The kit's Liberty allows a fanout of 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, and the routing layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
