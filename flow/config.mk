# Test-mode counter through the stock OpenROAD flow for ihp-sg13g2, run from the project's root
export DESIGN_NAME = ishwake_test
export DESIGN_NICKNAME = ishwake_test
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/ishwake_test.sv
export SDC_FILE = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Repair at both timing corners, with hold margin for the 5 % derate of the
# sign-off timing.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15

# The Liberty fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, so we put every routing layer on the
# 0.48 um site and 0.42 um row pitch.
export MAKE_TRACKS = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
