FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sinc3_decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sinc3_decimator.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -booth finds no multiplier here and only displaces the default Kogge-Stone map, and -noabc is
# left out, so adders stay ripple-carry. 1 MHz needs no fast carry, and synthesis gives 976 cells
# in place of 1,601.
export SYNTH_OPERATIONS_ARGS = -booth

# floorplan
export DIE_AREA = 0 0 160 160
export CORE_AREA = 5 5 155 155
export PLACE_DENSITY = 0.6

# timing repair at the slow corner, hot and cold, and at the fast one
export CORNERS = slow slow_cold fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port delays of rst, bit_valid and the outputs count from the clock's mean arrival, which
# exists only once the tree is built, so the repair after the tree runs from post_cts.tcl with the
# constraints read again. The flow clears SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ELVASI_SDC = $(SDC_FILE)

export OR_SEED = 1
