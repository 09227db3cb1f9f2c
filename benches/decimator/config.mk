# Decimator on the stock flow

DECIMATOR_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(DECIMATOR_DIR)/../..)

export DESIGN_NAME = sulcus_sinc3
export DESIGN_NICKNAME = sulcus_sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sulcus_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECIMATOR_DIR)/constraint.sdc

# both Liberty corners in every timing step, from the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast

# floorplan, sparse because crowded Metal2 pins cost the detailed router extra passes
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(DECIMATOR_DIR)/make_tracks.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree from our own SDC, which the flow no longer exports by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECIMATOR_DIR)/post_cts.tcl
export DECIMATOR_SDC = $(DECIMATOR_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# routing
export FASTROUTE_TCL = $(DECIMATOR_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner in the final report
export POST_FINAL_REPORT_TCL = $(DECIMATOR_DIR)/final_slack.tcl
