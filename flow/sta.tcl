# Timing of the routed block with one corner loaded, as sign-off times it
foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "error: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)

# Design, Liberty and constraints
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# The SPEF goes in after the SDC, because a load set later is timed wrongly until it is read again.
read_spef $results/6_final.spef

puts "== corner $::env(FLOW_CORNER)"
foreach liberty $::env(FLOW_LIBERTY) {
  puts "liberty $liberty"
}

puts "== annotation"
report_parasitic_annotation -report_unannotated

puts "== check_setup"
check_setup -verbose

puts "== setup_paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3

puts "== hold_paths"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3

puts "== setup"
report_worst_slack -max -digits 4

puts "== hold"
report_worst_slack -min -digits 4
puts "== end"
