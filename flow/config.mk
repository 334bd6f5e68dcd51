CAUREL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
CAUREL_ROOT := $(abspath $(CAUREL_FLOW)/..)

# DESIGN
export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CAUREL_ROOT)/rtl/sar_control.sv
export SDC_FILE = $(CAUREL_FLOW)/sar_control.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit's Liberty (revision 0.1.4) replaces the platform's older copy, so that the flow
# repairs against the views that the block is timed with. It repairs at both corners.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
# The platform's tracks miss the cells' grid and slow the router, so every routing layer
# gets the site's pitches.
export MAKE_TRACKS = $(CAUREL_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(CAUREL_FLOW)/fastroute.tcl
# Fill without decap cells, placed before detailed routing so that the router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CAUREL_FLOW)/fill.tcl
