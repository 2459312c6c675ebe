export DESIGN_NAME = argot_ctrl
export DESIGN_NICKNAME = argot_ctrl
export PLATFORM = ihp-sg13g2

ARGOT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ARGOT_STDCELL keeps the kit's sg13g2_lgcp_1, as in make synth; the don't-use list only
# keeps the tools from choosing it; the six instances reach the routed netlist unchanged
export VERILOG_FILES = $(ARGOT_ROOT)/rtl/argot_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -DARGOT_STDCELL
export SDC_FILE = $(ARGOT_ROOT)/flow/constraint.sdc

# synthesis maps at the typical view; the later steps repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# at 12 MHz the tree's power counts, not its delay: sg13g2_buf_4 gave the controller
# 3.6 uW more than sg13g2_buf_1 on the same record
export CTS_BUF_LIST = sg13g2_buf_1

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
export NUM_CORES ?= 2

export MAKE_TRACKS = $(ARGOT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ARGOT_ROOT)/flow/fastroute.tcl
export POST_FINAL_REPORT_TCL = $(ARGOT_ROOT)/flow/corner_slack.tcl
