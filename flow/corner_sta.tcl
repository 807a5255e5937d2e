# Sign-off timing of the routed logic at one corner, its Liberty alone
foreach lib $::env(GILDA_LIBS) {
  read_liberty $lib
}
read_db $::env(GILDA_ODB)
set ::clock_tree_built 1
source $::env(GILDA_SDC)
read_spef $::env(GILDA_SPEF)

puts "setup_slack_ps [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ps [sta::format_time [sta::worst_slack_cmd min] 3]"
puts "slew_violations [sta::max_slew_violation_count]"
puts "cap_violations [sta::max_capacitance_violation_count]"
puts "instances [llength [get_cells *]]"
puts "done"
