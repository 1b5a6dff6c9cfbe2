FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = STEPS 1024
export SDC_FILE = $(FLOW_DIR)/seq.sdc

# SYNTHESIS
# The platform's adder map builds the 14-bit cycle counter as a ripple of half adders, in
# series with the phase decode: 0.5 ns of setup slack at the slow corner instead of 3.5.
export ADDER_MAP_FILE :=

# CORNERS
# Synthesis maps at the platform's typical corner; repair and the reports see both of these.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40

# TIMING REPAIR
# The stock step would repair before the SDC's port delays follow the tree, so it is
# skipped and post_cts.tcl repairs instead. SDC_FILE is unset by then.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(FLOW_DIR)/seq.sdc
