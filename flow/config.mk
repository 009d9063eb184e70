FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = viswell_logic
export DESIGN_NICKNAME = viswell_logic
export PLATFORM = ihp-sg13g2

# The co-simulation wrapper is not part of the logic.
export VERILOG_FILES = $(sort $(filter-out %/viswell_cosim.sv,$(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The kit's Liberty rather than the platform's older copy, so that the flow repairs
# against the views that the report reads.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
export ABC_AREA = 1

# FLOORPLAN AND PLACEMENT
# One site of padding on each side of every cell halves the time of pin access
# and detailed routing, which dominate the run.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# Liberty allows a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' pin grid on Metal1 to Metal5.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# No decap cells among the fillers, which go in after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
