export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(BOXQLOCK_ROOT)/rtl/ctrl.sv
export SDC_FILE      = $(BOXQLOCK_ROOT)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock abc script turns the counters' adders into slow ripple chains on sky130hd.
export SYNTH_ARGS = -noabc

# CORNERS
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# RUN
export NUM_CORES = 2
export OR_SEED = 42
export USE_FILL = 1
export POST_FINAL_REPORT_TCL = $(BOXQLOCK_ROOT)/flow/corner_slack.tcl
