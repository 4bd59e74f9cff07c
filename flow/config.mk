# farpel logic on asap7

FARPEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = farpel_logic
export PLATFORM = asap7

# Sources, package first
export VERILOG_FILES = $(addprefix $(FARPEL_ROOT)/rtl/, \
	farpel_pkg.sv prbs_gen.sv prbs_chk.sv retime.sv word_align.sv offset_cal.sv \
	train_search.sv wake_seq.sv margin_scan.sv regs.sv farpel_logic.sv)
export SDC_FILE = $(FARPEL_ROOT)/flow/constraint.sdc

# Read with slang, because the plain reader stops at the package functions
export SYNTH_HDL_FRONTEND = slang

# Leave the adders to ABC, which maps them for delay
# The platform's half and full adder cells build ripple chains, and wake_clocks' incrementer
# missed the slow corner by 370 ps with them.
export ADDER_MAP_FILE =

# Map for the slow corner, then repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION = 40

# Placement
# Routability-driven placement is left off, because global routing fills M2 to about a third.
export PLACE_DENSITY = 0.50
export GPL_ROUTABILITY_DRIVEN = 0
# One site of padding each side in detailed placement, for the router's pin access, which
# took 9 s of wall time with it and 255 s without (doc/notes/logic-flow.md).
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Route with the access points of global routing
# Pin access takes 500 to 700 CPU seconds, and the detailed router would otherwise repeat it.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# Skip the drop analysis of the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
