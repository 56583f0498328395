# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the trim logic
# ----------------------------------------------------------------------------

export DESIGN_NAME     = cal_top
export DESIGN_NICKNAME = cal_top
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(HARMIX_ROOT)/logic/cal.sv $(HARMIX_ROOT)/logic/seq.sv $(HARMIX_ROOT)/logic/cal_top.sv
export SDC_FILE           = $(HARMIX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# slowest and fastest libraries inside 1.62 to 1.98 V and -40 to 85 C
STD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(STD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(STD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 42

# each corner's worst slack, written into the reports once the flow has timed the routed block
export POST_FINAL_REPORT_TCL = $(HARMIX_ROOT)/flow/corner_slack.tcl
