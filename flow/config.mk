# rb_ctrl on the stock flow

export DESIGN_NAME     = rb_ctrl
export DESIGN_NICKNAME = rb_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RB_ROOT)/rtl/rb_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RB_ROOT)/flow/rb_ctrl.sdc

# POST_CTS_TCL runs after the flow has unset SDC_FILE, so the constraints go under a second name.
export RB_SDC = $(RB_ROOT)/flow/rb_ctrl.sdc

# Repair at both ends of the kit's range
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The core is far larger than the cells need, because the platform's power grid puts TopMetal
# straps 75.6 um apart from an offset of 13.6 um and fails on a narrower core.
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter global route
export MAKE_TRACKS   = $(RB_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(RB_ROOT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Repair timing once the tree is built
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RB_ROOT)/flow/post_cts.tcl

# Write each corner's worst slack after the final report
export POST_FINAL_REPORT_TCL = $(RB_ROOT)/flow/corner_slack.tcl
