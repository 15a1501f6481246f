# Eurza controller on sky130_fd_sc_hd

export DESIGN_NAME     = eurza_controller
export DESIGN_NICKNAME = eurza
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(EURZA_ROOT)/rtl/eurza_weights.sv $(EURZA_ROOT)/rtl/eurza_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(EURZA_ROOT)/flow/constraint.sdc
export EURZA_SDC          = $(EURZA_ROOT)/flow/constraint.sdc

# Repair at both ends of the supply and temperature range
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair once the tree is built, with the real SDC
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(EURZA_ROOT)/flow/post_cts.tcl

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export ADDER_MAP_FILE  :=

# Space the cells for the router
# Two sites either side in global placement and one in detailed placement cut
# the first routing pass's violations by a third and the detailed routing time
# by 40 %, for 15 % more wire.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Route with the pin access that global routing has already made
# The stock detailed_route call repeats it, 30 s to a minute of CPU on one
# thread. The other arguments are the stock ones.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
