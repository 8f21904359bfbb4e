# Sequencer on the stock flow

export DESIGN_NAME = rld_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/rld_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/seq_flow/constraint.sdc

# Slow and fast corners in one run
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0

# No port buffers: the outputs drive level shifters on the same macro
export DONT_BUFFER_PORTS = 1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid
export MAKE_TRACKS = flow/seq_flow/make_tracks.tcl
export FASTROUTE_TCL = flow/seq_flow/fastroute.tcl

# Clock tree within the fanout limit of 8, on the gated clock alone
# A tree on clk itself would put buffers ahead of the clock gate, toggling while the sequencer
# is idle, and the tool balances it with delay buffers and dummy loads.
# Buffers of the smallest size leak least while the clock is stopped (buf_1 5.9 nA, buf_4
# 21 nA with the input low, ff, 85 C), and 20 MHz needs no more.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -clk_nets gated_clock -dont_use_dummy_load \
  -buf_list sg13g2_buf_1

# Fill without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst endpoints of each corner
export POST_FINAL_REPORT_TCL = flow/seq_flow/corner_reports.tcl
