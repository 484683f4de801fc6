# Test sequencer on ihp-sg13g2 through the stock OpenROAD flow
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(SEQUENCER_DIR)../../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)constraint.sdc
# SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners, hold with 0.1 ns to spare over the flow's own estimate
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 60.32 61.58
export CORE_AREA = 10.0 10.0 50.32 51.58
export PLACE_DENSITY = 0.6
export PDN_TCL = $(SEQUENCER_DIR)pdn.tcl

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks and global routing
export MAKE_TRACKS = $(SEQUENCER_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)fastroute.tcl

# Decap cells break rule M1.b in the kit's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Detailed routing's seed, the only one in the flow
export OR_SEED = 7

# Slack at each corner, for tools/flow.py
export POST_FINAL_REPORT_TCL = $(SEQUENCER_DIR)corner_slack.tcl
