# ---------------------------------------------------------------------------
# config.mk  ORFS configuration of kf_cal on sky130hd
# ---------------------------------------------------------------------------

export DESIGN_NAME        = kf_cal
export DESIGN_NICKNAME    = kf_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(KF_ROOT)/rtl/kf_cal.sv
export SDC_FILE           = $(KF_ROOT)/flow/kf_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------

# The slow view is at 1.60 V and the fast one at 1.95 V, the library points
# nearest the 1.62 to 1.98 V supply, both beyond 0 to 70 C.
KF_LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KF_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KF_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.65

export POST_FINAL_REPORT_TCL = $(KF_ROOT)/flow/corners.tcl
