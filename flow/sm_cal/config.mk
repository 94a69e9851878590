export DESIGN_NAME = sm_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SKYMARGIN_ROOT)/rtl/sm_cal.sv
export SDC_FILE      = $(SKYMARGIN_ROOT)/flow/sm_cal/constraint.sdc

# FLOORPLAN
# A core from CORE_UTILIZATION is too narrow for the met4 straps of the power grid.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# CORNERS
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.15
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SKYMARGIN_ROOT)/flow/sm_cal/post_cts.tcl
export SM_CAL_SDC   = $(SDC_FILE)
