# refresh_controller on ihp-sg13g2
export DESIGN_NAME = refresh_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/refresh_controller.sv)
export SDC_FILE = $(DESIGN_DIR)/refresh_controller.sdc

# Yosys's own frontend rejects the return statement in the RTL's function, so slang reads the RTL.
export SYNTH_HDL_FRONTEND = slang

# The stock synthesis script behind a wrapper that makes Yosys start a fresh ABC process per run
# (see refresh_synth.tcl).
export SYNTH_SCRIPT = $(DESIGN_DIR)/refresh_synth.tcl

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The Liberty fanout limit of 8 holds on the clock tree too. A buffer every 40 um keeps the
# upper levels of this small H-tree at a fanout of 4 (at 100 um the root drove 16).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# The platform's tracks miss the 0.48 x 0.42 um cell grid, which slows pin access. An empty
# FASTROUTE_TCL keeps the platform's script out, so ROUTING_LAYER_ADJUSTMENT applies.
export MAKE_TRACKS = $(DESIGN_DIR)/refresh_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
