# Judges the routed block at each corner on its own: run from the flow's work folder with
# RESULTS_DIR, SLOW_LIB_FILES and FAST_LIB_FILES set.
set results $::env(RESULTS_DIR)

# ONE SESSION, BOTH CORNERS
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# SLACK
foreach corner {slow fast} {
  puts "setup_slack $corner [sta::worst_slack -corner $corner -max]"
  puts "hold_slack $corner [sta::worst_slack -corner $corner -min]"
}

# ANTENNAS AND UNROUTED NETS
puts "antenna_nets [check_antennas]"

set unrouted 0
set routed 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } { continue }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins < 2 } { continue }
  if { [$net getWire] == "NULL" } {
    incr unrouted
    puts "unrouted [$net getName]"
  } else {
    incr routed
  }
}
puts "routed_nets $routed"
puts "unrouted_nets $unrouted"

# SWITCH PATH
# sw to sw_en is the only path whose delay counts in an analog figure (the wake-up time from sw).
# With no input delay its arrival at the sw_en pin is the path's own delay, so this comes last.
set_input_delay -clock clk 0 [get_ports sw]
foreach edge {rise fall} {
  set path [lindex [find_timing_paths -corner slow -${edge}_from [get_ports sw] \
    -to [get_ports sw_en] -path_delay max] 0]
  puts "sw_path_$edge slow [$path data_arrival_time]"
}
