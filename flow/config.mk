# ORFS configuration of the calibration logic (badge_cal) on sky130hd.
# flow/run.sh sets BADGE_ROOT and WORK_HOME (build/flow); nothing here is built
# in the source tree.
export DESIGN_NAME     = badge_cal
export DESIGN_NICKNAME = badge_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BADGE_ROOT)/rtl/badge_cal.sv
export SDC_FILE      = $(BADGE_ROOT)/flow/constraint.sdc
# The SDC again after the clock tree (ORFS unsets SDC_FILE by then).
export BADGE_SDC     = $(BADGE_ROOT)/flow/constraint.sdc

# Timing at the slow and the fast corner (the corners signoff uses for sky130hd).
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 40 flip-flops: a small core, loosely placed.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# Repair after the tree with the SDC re-read (propagated clock), not inside CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BADGE_ROOT)/flow/post_cts.tcl
