export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SCHKOMP_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(SCHKOMP_ROOT)/flow/constraint.sdc

# the stock reader stops at a return inside a function's case
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the kit's range, repaired at both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(SCHKOMP_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SCHKOMP_ROOT)/flow/fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
