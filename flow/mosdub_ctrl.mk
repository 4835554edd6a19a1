# mosdub_ctrl flow configuration

# Find the project from this file
MOSDUB_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
MOSDUB_ROOT := $(abspath $(MOSDUB_FLOW_DIR)/..)
SKY130_HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design
export DESIGN_NAME = mosdub_ctrl
export PLATFORM = sky130hd

# Read the RTL as SystemVerilog
export VERILOG_FILES = $(MOSDUB_ROOT)/rtl/mosdub_ctrl.sv
export SYNTH_HDL_FRONTEND = slang

# Synthesise for area
# The flow would read the SDC's 100 ns as 100 ps, so give the period here.
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA = 1

# Constrain the block
# The flow unsets SDC_FILE before the clock tree, so the hook after it reads
# MOSDUB_SDC.
export SDC_FILE = $(MOSDUB_FLOW_DIR)/mosdub_ctrl.sdc
export MOSDUB_SDC = $(SDC_FILE)

# Time the slow and fast corners
# The kit has no Liberty below 1.28 V, so the transistor benches cover the
# cell's 1.1 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# Size the floorplan
# A core of about 40 um holds a strap of the kit's metal4 and metal5 grids,
# whose pitch is 27 um, and leaves the few cells room to route. Its edges
# lie on the grid of 0.46 um sites and 2.72 um rows, with 5 um margins, and
# the cells fill a sixth of it.
export DIE_AREA = 0 0 49.68 48.96
export CORE_AREA = 5.06 5.44 44.62 43.52
export PLACE_DENSITY = 0.40

# Repair timing on the built tree
# Port budgets follow the tree, so the hook sources the SDC again before it
# repairs, in place of the flow's own repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MOSDUB_FLOW_DIR)/mosdub_ctrl_post_cts.tcl
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Report each corner's worst slacks
export POST_FINAL_REPORT_TCL = $(MOSDUB_FLOW_DIR)/mosdub_ctrl_final.tcl
