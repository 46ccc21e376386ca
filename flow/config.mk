# cph_ctrl through the stock ORFS flow, sky130hd; flow/run.sh sets FLOW_ROOT to the project's root.
export DESIGN_NAME = cph_ctrl
export PLATFORM    = sky130hd
export VERILOG_FILES = $(FLOW_ROOT)/rtl/cph_ctrl.sv
export SDC_FILE      = $(FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and time both corners: the kit has no view at the specification's ss 1.62 V 0 C and
# ff 1.98 V 70 C; the slower of its ss 1.60 V views and the faster of its ff 1.95 V views
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corners.tcl
