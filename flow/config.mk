# Toltap sequencer on sky130hd

export DESIGN_NAME = toltap_sar
export PLATFORM = sky130hd

# sources
export VERILOG_FILES = $(TOLTAP_ROOT)/rtl/toltap_sar.sv
export VERILOG_INCLUDE_DIRS = $(TOLTAP_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time of the post-CTS hook, which reads TOLTAP_SDC instead.
export TOLTAP_SDC = $(TOLTAP_ROOT)/flow/toltap_sar.sdc
export SDC_FILE = $(TOLTAP_SDC)

# The 100 ns period leaves ample slack, so map for area and power.
export ABC_AREA = 1

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10.12 10.88 79.58 78.88
export PLACE_DENSITY = 0.7

# The kit has no ss or ff views at 1.71 V, 1.89 V or 125 C, so time 110 mV below and 60 mV above
# the supply, which moves the cells' delays further than the rest of the temperature range does.
# At 1.60 V cold is the slower end, and at 1.95 V it is the faster one.
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree in the post-CTS hook, which sources the SDC again so that the
# port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TOLTAP_WORK)/post_cts.tcl

# Build the clock tree from clkbuf_4, because a tree of the default clkbuf_16 for these 48
# registers drew 70% more power.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# seeds
export OR_SEED = 1
