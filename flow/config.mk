# The receive logic (rx_logic and everything below it) through the stock OpenROAD flow on
# sky130hd. Read by the flow's Makefile through DESIGN_CONFIG; flow/run_flow.sh sets
# FLOW_SOURCE (the project's root) and WORK_HOME (under build/).
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCE)/rtl/rx_*.sv))
export SDC_FILE      = $(FLOW_SOURCE)/flow/constraint.sdc

# Adders are left to ABC, since the kit's full adders in a ripple chain are too slow at the
# slow corner for the PRBS checker's counts
export ADDER_MAP_FILE :=

# Repair against both Liberty corners of the kit that bracket the lane's corners: the slow
# one at 1.60 V and 100 C lies below ss_110C_1v71 in supply, the fast one at 1.95 V and
# -40 C above ff_n40C_1v89, so each is the harder case of its side.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired 50 ps past zero, since the flow's parasitics before routing are estimates
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# About 3,500 cells, mostly registers: a third of the core left free for the tree and repair
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Two free sites either side of every cell. With the cells abutting, pin access and the
# first detailed-route passes took twice as long on this block.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# The route settles in five passes. One with violations left after 20 stops there and reports
# them, where the flow's default would go on to 64.
export DETAILED_ROUTE_END_ITERATION = 20

export TNS_END_PERCENT  = 100
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/flow/corner_report.tcl
