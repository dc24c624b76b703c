# rx_byte (rtl/) through the stock OpenROAD-flow-scripts flow on ihp-sg13g2.
# Run by flow/flow.tcl:  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<outside the repository>
FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR ?= $(abspath $(FLOW_CONFIG_DIR)/../rtl)

export DESIGN_NAME     = rx_byte
export DESIGN_NICKNAME = rx_byte
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE      = $(FLOW_CONFIG_DIR)constraint.sdc

# SystemVerilog through yosys's built-in read_slang (no plugin)
export SYNTH_HDL_FRONTEND = slang
# ABC's area script: the logic meets 8 ns with room once tap_train's rank is pipelined
export ABC_AREA = 1
# ABC's buffers are removed at the floorplan (the die below is sized from the cells without them)
export REMOVE_ABC_BUFFERS = 1

# Die: 940 um square, the core 905 um (the platform's 17.5 um margin): the floorplan's cells (logic, flip-flops
# and a tie cell a flip-flop, ABC's buffers removed) came to about 497,000 um2, 61 % of the core, leaving room
# for the repairs' buffers and the clock trees; global placement aims at a density of 0.68.
export DIE_AREA  = 0 0 940 940
export CORE_AREA = 17.5 17.5 922.5 922.5
export PLACE_DENSITY = 0.68
# global placement routability-driven only: the logic's paths are pipelined, and the timing repairs after
# placement, CTS and global routing see every corner
export GPL_TIMING_DRIVEN = 0
export TNS_END_PERCENT = 100

# Timing repair at both sign-off corners (the platform's SLOW_LIB_FILES and FAST_LIB_FILES), with margins that
# cover the 5 % derate of the sign-off STA (flow/sta_corner.tcl): 5 % of an 8 ns path is 0.4 ns of setup, and
# the clock paths' derate (about 1 ns of insertion delay, 5 % on each side) some 0.1 ns more, and the routed
# parasitics differ from the estimates the repairs see. The hold margin covers the derate on the gearbox's
# crossing (two clock trees' insertion delays against a short data path).
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.6
export HOLD_SLACK_MARGIN  = 0.15

# ihp-sg13g2: decaps break M1.b, so fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# ihp-sg13g2: the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# ihp-sg13g2: tracks on the cells' grid (0.48 x 0.42) and a layer adjustment of 0.3
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)fastroute.tcl
