export DESIGN_NAME = tcam_march
export PLATFORM    = sky130hd

export VERILOG_FILES = $(TCAM_ROOT)/rtl/tcam_march.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TCAM_ROOT)/flow/constraint.sdc

# The SDC is sourced again once the tree is built, when SDC_FILE is no longer set
export TCAM_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(TCAM_ROOT)/flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# CORNERS
# The slow view is the kit's nearest to the macro's ss corner (1.62 V, -40 C).
# The fast view has the shortest clock-to-output of the kit's 1.95 V views.
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
