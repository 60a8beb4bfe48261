# hulrc_logic through the stock flow; benches/flow.py sets HULRC_ROOT and WORK_HOME
export DESIGN_NAME = hulrc_logic
export DESIGN_NICKNAME = hulrc_logic
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang

export VERILOG_FILES = $(HULRC_ROOT)/rtl/hulrc_logic.sv $(HULRC_ROOT)/rtl/hulrc_dsm.sv
export SDC_FILE = $(HULRC_ROOT)/benches/flow/hulrc_logic.sdc
export HULRC_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(HULRC_ROOT)/benches/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HULRC_ROOT)/benches/flow/fastroute.tcl

# The stock repair after the tree runs before the SDC's port budgets can see
# the built tree, so post_cts.tcl sources the SDC again and repairs there.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HULRC_ROOT)/benches/flow/post_cts.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
