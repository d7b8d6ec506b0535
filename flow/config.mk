FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = pll_logic
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
  reset_sync.sv sync2.sv gray_counter.sv pll_registers.sv pll_sequencer.sv pll_logic.sv)
export SDC_FILE = $(FLOW_DIR)/pll_logic.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# The padding spreads the cells, which roughly halves the detailed router's work on this block,
# and keeps the tie cells (conb_1) clear of their neighbours.
export CORE_UTILIZATION = 40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 4
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# REPAIR AND ROUTING
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 17
