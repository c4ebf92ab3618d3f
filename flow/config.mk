export DESIGN_NAME = hohvik_bist
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/hohvik_bist.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty allows a fanout of 8, and that binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# The platform's list has decap cells, which are left out here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# PINS
# Pins on the top and bottom edges only. With pins on the west edge, the clock pin sat against
# the power ring on Metal3, and the detailed router cleared that spacing only in its last iteration.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
