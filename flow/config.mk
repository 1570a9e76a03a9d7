export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = nestic_sequencer
export PLATFORM        = sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)
LIBERTY_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv \
                       $(PROJECT_ROOT)/rtl/counter.sv \
                       $(PROJECT_ROOT)/rtl/synchroniser.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/sequencer.sdc

# The flow would take ABC's target from the SDC's text, which names the
# period through a variable, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
# The slow view (1.60 V, 100 C) lies below the 1.62 V supply floor. The
# fast view (1.95 V, -40 C) is the fastest that the PDK provides.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl

# TIMING REPAIR
# Repair after the tree is done by the POST_CTS_TCL hook, which reads the
# SDC again so that the port delays follow the built tree. The flow unsets
# SDC_FILE before that stage, so the hook takes the path from its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# Repair aims 100 ps past zero, so routing and extraction after the last
# repair do not take the final slack below it.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
