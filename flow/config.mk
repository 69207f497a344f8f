export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# TIMING CORNERS
# The resizer repairs at the libraries nearest the project's slow and fast corners.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
# Hold is repaired to 0.1 ns, so that the routed wires keep it positive.
export HOLD_SLACK_MARGIN = 0.1

# Nominal rules of the kit's extraction deck, whose max and min rules time the two corners.
export RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre

# CLOCK TREE
# At 960 kHz the tree's switched capacitance matters far more than its skew, so it is built
# from the smallest clock buffer and without the dummy loads that balance it.
export CTS_ARGS = -repair_clock_nets -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_2

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

export NUM_CORES = 2
export OR_SEED   = 1
