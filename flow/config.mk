# bierot sequencer on the stock flow
# Paths count from SEQ_ROOT, the work tree's top, which flow/run.sh exports.

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# A core 40 um wide left no room for the stock grid's TopMetal1 straps
# (PDN-0185), so it is 60 um.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

# Routing tracks on the cells' grid
export MAKE_TRACKS   = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# Filler cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill
export USE_FILL = 1

# Kit cells named in the RTL
export PRE_FLOORPLAN_TCL = $(SEQ_ROOT)/flow/keep_cells.tcl

# Per-corner slack on the extracted design
export POST_FINAL_REPORT_TCL = $(SEQ_ROOT)/flow/corner_slack.tcl
