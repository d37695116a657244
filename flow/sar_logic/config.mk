export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

LOGIC_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT := $(abspath $(LOGIC_FLOW_DIR)/../..)

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 16667
export LOGIC_SDC = $(LOGIC_FLOW_DIR)constraint.sdc

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the switch-control flops drive their ports directly, since an output buffer costs 0.13 ns of the CLKB to switch-control budget
export BUFFER_PORTS_ARGS = -inputs

# the clock tree obeys the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_16
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)fastroute.tcl

# decap cells are left out of the fill
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
