# farpel logic constraints, in ps

set clk_period 1000
set io_delay 200
set lanes 8

# Word clock
create_clock -name clk -period $clk_period [get_ports clk]

# Receive word clocks, one a lane
for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name lane_ck1_$lane -period $clk_period [get_ports "lane_ck1\[$lane\]"]
}

# APB and transmit ports
set clk_inputs {}
foreach port [all_inputs -no_clocks] {
  set name [get_name $port]
  if {![string match {lane_*} $name] && ![string match {sb_in*} $name]} {
    lappend clk_inputs $port
  }
}
set_input_delay $io_delay -clock clk $clk_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# Sideband from the other die
# sb_in is launched on the other die's clk, which has this frequency but any phase, so its
# input delay is set against a virtual clock of that die and never against clk. Every path
# from it, the valid bit, the toggle and the payload alike, is bounded to one period, which
# replaces the setup check between the two clocks. The receiver takes the payload two clocks
# after the synchroniser's first flop has taken the toggle, so the payload has settled while
# neither path is longer than a period.
create_clock -name partner_clk -period $clk_period
set sideband [get_ports sb_in*]
set_input_delay 0 -clock partner_clk $sideband
set_max_delay $clk_period -ignore_clock_latency -from $sideband

# False path into the synchronisers' first flops and the payload registers
# Only the hold check is made false. A setup false path outranks a maximum delay in OpenSTA
# and would leave the toggle with no bound.
set_false_path -hold -from $sideband

# Demultiplexer words against their own lane clock
for {set lane 0} {$lane < $lanes} {incr lane} {
  set words {}
  for {set bit [expr {8 * $lane}]} {$bit < 8 * $lane + 8} {incr bit} {
    lappend words "lane_even\[$bit\]" "lane_odd\[$bit\]"
  }
  set_input_delay $io_delay -clock lane_ck1_$lane [get_ports $words]
}

# Retime buffer and write pointer into the word clock
# The crossing is bounded to one word, so the Gray pointer changes by at most one bit a sample
# and a buffer entry settles before the read that takes it. Clock groups would make these
# paths false and drop the bound, so none are set.
set lane_clocks [get_clocks lane_ck1_*]
set_max_delay $clk_period -ignore_clock_latency -from $lane_clocks -to [get_clocks clk]

# The read takes an entry written two to seven words earlier, which stays unchanged for at
# least a word on either side of the read, so the crossing has no hold requirement.
set_false_path -hold -from $lane_clocks -to [get_clocks clk]

# Reset release into the lane clocks
# rx_rst holds every receive divider from reset until after reset_n is released, so no
# lane_ck1 edge comes near the release.
set_false_path -from [get_clocks clk] -to $lane_clocks

# Bound every net to 16 loads
# The reset reaches about 5,200 registers, and without a fanout bound the placer's repair
# drives it through a chain of buffers that misses recovery at the slow corner.
set_max_fanout 16 [current_design]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
