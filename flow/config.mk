export DESIGN_NAME = medhold_seq
export PLATFORM = sky130hd

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../rtl/medhold_seq.sv)
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# abc reads the period in ps, and the sdc is in ns
export ABC_CLOCK_PERIOD_IN_PS = 100000

export CORE_UTILIZATION = 35

LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing is repaired after the tree, once the sdc has set the port budgets against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

export NUM_CORES ?= 2
