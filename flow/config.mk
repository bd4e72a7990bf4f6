export DESIGN_NAME = autreg_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/autreg_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Both libraries lie outside the 1.71 to 1.89 V rail. At 1.60 V the -40 C library is slower than
# the 100 C one, so it bounds the rail from -40 to 85 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.2

# The port delays count from the built tree, so timing is repaired after the SDC is read
# again in the post-CTS hook. The flow unsets SDC_FILE before that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export TRIM_SDC_FILE = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

# fixed seed and iteration limits
export OR_SEED = 7
export DETAILED_ROUTE_END_ITERATION = 64
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
