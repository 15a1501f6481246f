# Timing, routing and power of the routed controller at one corner

set results $::env(EURZA_RESULTS)
set corner $::env(EURZA_CORNER)

read_db $results/6_final.odb
read_liberty $::env(EURZA_LIBERTY)
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(EURZA_SDC)

# Worst slacks, derate included
puts "result $corner setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "result $corner hold_slack_ns [format %.4f [sta::worst_slack -min]]"

# Earliest change of a selector control after the clock edge
set earliest 1e9
foreach port [get_ports {LO[*] HI[*] JOIN SAMPLE LOOP SHORT}] {
  foreach edge {-rise_to -fall_to} {
    set path [find_timing_paths -path_delay min $edge $port]
    if {[llength $path] == 0} { continue }
    set points [get_property [lindex $path 0] points]
    set arrival [get_property [lindex $points end] arrival]
    if {$arrival < $earliest} { set earliest $arrival }
  }
}
puts "result $corner selector_output_ns [format %.4f $earliest]"

# Antenna and unrouted signal nets
puts "result $corner antenna_nets [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "result $corner unrouted_nets $unrouted"

# Power with the flow's default switching activity
if {[info exists ::env(EURZA_POWER)]} {
  report_power -digits 8
}
