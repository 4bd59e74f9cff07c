# Untimed logic counts

# Pins that one of check_setup's own checks lists
# sta::check_timing_cmd takes the flags no_input_delay, no_output_delay, multiple_clock,
# no_clock, unconstrained_endpoints, loops and generated_clocks, in that order.
proc checked_pins {args} {
  set pins {}
  foreach error [sta::check_timing_cmd {*}$args] {
    lappend pins {*}[lrange $error 1 end]
  }
  return $pins
}

# True when the SDC's exceptions account for every path into a listed endpoint
# The check lists an endpoint with no clocked arrival even when a set_max_delay from an input
# without an input delay bounds its paths, or when false paths cut them. Each startpoint is
# searched on its own, because the search reports no unconstrained path to an endpoint that
# also has a constrained one. An endpoint that nothing drives is never excepted.
proc excepted_endpoint {name} {
  set pin [sta::find_pin $name]
  if {$pin == "NULL" || $pin == ""} {
    error "untimed.tcl: no pin $name"
  }
  set starts {}
  foreach start [sta::find_fanin_pins [list $pin] 1 1 0 0 0 0] {
    if {[get_full_name $start] != $name} {
      lappend starts $start
    }
  }
  if {[llength $starts] == 0} {
    return 0
  }
  foreach start $starts {
    set ends [find_timing_paths -from $start -to $pin -path_delay max -unconstrained \
                -group_path_count 1 -endpoint_path_count 1]
    foreach end $ends {
      if {[$end is_unconstrained]} {
        return 0
      }
    }
  }
  return 1
}

# Count register and latch clock pins that no clock reaches
puts "figure unclocked_pins [llength [checked_pins 0 0 0 1 0 0 0]]"

# Count endpoints that nothing constrains
set unconstrained 0
foreach name [checked_pins 0 0 0 0 1 0 0] {
  if {[excepted_endpoint $name]} {
    puts "excepted_endpoint $name"
  } else {
    incr unconstrained
  }
}
puts "figure unconstrained_endpoints $unconstrained"

# Count clocks on ports of the design
set port_clocks 0
foreach clock [all_clocks] {
  set ports {}
  foreach source [get_property $clock sources] {
    if {[get_property $source is_port]} {
      lappend ports [get_full_name $source]
    }
  }
  if {[llength $ports] > 0} {
    incr port_clocks
    foreach port $ports {
      puts "clock_port [get_name $clock] $port"
    }
  }
}
puts "figure clocks $port_clocks"
