# hq_ctrl on ihp-sg13g2

export DESIGN_NAME = hq_ctrl
export DESIGN_NICKNAME = hq_ctrl
export PLATFORM = ihp-sg13g2

# this folder, wherever the run copied it
HQ_DESIGN := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(HQ_DESIGN)/rtl/,hq_sync.sv hq_reset_sync.sv hq_fb_monitor.sv hq_ctrl.sv)
export SDC_FILE = $(HQ_DESIGN)/hq_ctrl.sdc

# CTS leaves SDC_FILE unset, so the post-CTS repair reads the constraints under this name
export HQ_SDC_FILE = $(SDC_FILE)

# slow and fast corners from the kit's own Liberty; synthesis maps against the slow one
HQ_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HQ_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(HQ_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.48

# Tracks on the cells' own grid, and a layer adjustment of 0.3 in place of the platform's 0.05. The
# platform's tracks miss the cells' pin grid, which slows detailed routing.
export MAKE_TRACKS = $(HQ_DESIGN)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree, once the port budgets have been measured from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HQ_DESIGN)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# filler only: the decap cells are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner, after the final report
export POST_FINAL_REPORT_TCL = $(HQ_DESIGN)/corner_slack.tcl
