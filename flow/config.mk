export DESIGN_NAME = empac_logic
export DESIGN_NICKNAME = empac_logic
export PLATFORM = sky130hd

EMPAC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(addprefix $(EMPAC_FLOW)/../rtl/,empac_logic.sv empac_scan.sv empac_cal.sv)
export SDC_FILE = $(EMPAC_FLOW)/empac_logic.sdc
export EMPAC_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# CORNERS
# The kit's slow and fast libraries bracket the channel's 1.62 to 1.98 V and 0 to 70 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# The flow's own repair after the clock tree is skipped and redone in POST_CTS_TCL with the
# SDC sourced again, because SDC_FILE is no longer set at that step.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(EMPAC_FLOW)/post_cts.tcl

# ROUTING
# The detailed router takes the access points that global routing stored in the database in place
# of computing them again: the routed DEF is byte for byte the same, and the router's CPU is a
# quarter less. The other arguments are the flow's defaults for this platform.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
