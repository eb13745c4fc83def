# ORFS configuration of tx_digital on ihp-sg13g2 (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)
RTL_MODULES := zqcal seq regs deemph_decode prbs_gen prbs_chk ser16to8 tx_digital

export DESIGN_NAME = tx_digital
export DESIGN_NICKNAME = tx_digital
export PLATFORM = ihp-sg13g2

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(foreach module,$(RTL_MODULES),$(RTL_DIR)/$(module).sv)
export SDC_FILE = $(FLOW_DIR)/tx_digital.sdc

# Yosys runs from $FLOW_HOME, so the decode and balance tables go in by absolute path. The braces
# keep the quotes, which slang needs to read the value as a string.
export VERILOG_TOP_PARAMS = DEEMPH_TABLE {"$(RTL_DIR)/deemph_table.mem"} \
                            BALANCE_TABLE {"$(RTL_DIR)/balance_table.mem"}

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TX_DIGITAL_SDC = $(SDC_FILE)

# routing and fill
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
