export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/seq.sv
export SDC_FILE = $(DESIGN_DIR)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# the platform's TopMetal ring and 75.6 um stripe pitch want a core of about 100 um,
# far more than the sequencer's 2,000 um2 of cells
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# clock tree
# the liberty fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# timing repair
# repaired 0.1 ns past zero, since the flow times both corners in one session and
# the final check times each alone
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
# the platform's tracks miss the cells' grid (0.48 um across, 0.42 um up), which slows
# detailed routing, so the tracks are made on that grid here
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fill
# decap cells added after detailed routing break rule M1.b, so rows are filled with fill cells only
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export USE_FILL = 1

export OR_SEED = 7
export NUM_CORES = 2
