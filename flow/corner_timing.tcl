# Timing of the routed logic at one corner

# Read the corner's cells and the routed netlist
foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_verilog $::env(TIMING_RESULTS)/6_final.v
link_design $::env(TIMING_DESIGN)

# Apply the flow's constraints and parasitics
read_sdc $::env(TIMING_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

# List what is left untimed, then count it
check_setup -verbose
source [file join [file dirname [info script]] untimed.tcl]

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2

# Print the figures in ns
puts "figure setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "figure hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "figure cell_count [llength [get_cells *]]"
puts "figure register_count [llength [all_registers -cells]]"
