FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = babt_seq
export PLATFORM = sky130hd

# SYNTHESIS
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/babt_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# The flow takes ABC's period from the SDC's text, where it is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
# Hold is repaired 0.1 ns past zero to cover the derate of the sign-off timing.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# CLOCK TREE
# Timing is repaired only once the SDC has been read again against the built tree. SDC_FILE is
# unset by the time the hook runs, so the hook reads the constraints under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# TIE CELL PADDING
# Every legalisation pads conb_1, which breaks npc.2 beside some cells.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
