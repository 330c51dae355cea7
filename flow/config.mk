export DESIGN_NAME = edequa_selftest
export PLATFORM    = ihp-sg13g2

export DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/edequa_selftest.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# The flow unsets SDC_FILE after synthesis, so the hooks read it under a name of their own.
export SELFTEST_SDC = $(SDC_FILE)
export POST_SYNTH_TCL = $(DESIGN_DIR)/count_clock.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
# The stock margin leaves the supply ring 1 um from the die edge, where the pins sit,
# and the router then spends most of its time on pin-to-ring spacing.
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The kit's Liberty limits fanout to 8, on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, which slows the router.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill only, no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
