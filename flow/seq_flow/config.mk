# Sequencer on the stock flow

export DESIGN_NAME = rld_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/rld_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/seq_flow/constraint.sdc

# Slow and fast corners in one run
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid
export MAKE_TRACKS = flow/seq_flow/make_tracks.tcl
export FASTROUTE_TCL = flow/seq_flow/fastroute.tcl

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst endpoints of each corner
export POST_FINAL_REPORT_TCL = flow/seq_flow/corner_reports.tcl
