export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/seq/constraint.sdc
export SYNTH_HIERARCHICAL = 0

# both corners in every stage, with the kit's Liberty that run.sh names
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_SLOW_LIB)
export FAST_LIB_FILES = $(SEQ_FAST_LIB)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 143.04 143.64
export CORE_AREA = 21.12 22.68 121.92 120.96
export PLACE_DENSITY = 0.6

# The kit's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(SEQ_ROOT)/flow/seq/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/seq/fastroute.tcl

# fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
