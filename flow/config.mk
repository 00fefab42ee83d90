export PLATFORM = sky130hd
export DESIGN_NAME = $(FLOW_TOP)
export DESIGN_NICKNAME = $(FLOW_TOP)
export VERILOG_FILES = $(FLOW_RTL)
export SDC_FILE = $(FLOW_SDC)
export SYNTH_HDL_FRONTEND = slang

# The clock is made in flow/common.sdc, where the stock flow does not look for the period, so the
# period for ABC is given here.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# timing corners of the kit's Liberty
# The slow view is the kit's slowest at 1.6 V and the fast one its fastest, both beyond the
# 1.71 V to 1.89 V of the converter's own corners.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan, placement and routing
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# timing repair
# The port budgets count from the built tree, so the SDC is read again after clock tree synthesis
# and timing is repaired then, in the hook, and not by the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The rows judge the worst slack alone, so repair stops after the worst 5% of failing endpoints
# and skips the last gasp. A block that misses timing by a nanosecond then takes half an hour and
# not more than an hour.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1

# two threads, so the flow shares the machine and fits a CI runner
export NUM_CORES ?= 2
