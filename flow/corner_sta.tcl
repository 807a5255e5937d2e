# Sign-off timing of the routed logic at one corner, its Liberty alone
foreach lib $::env(GILDA_LIBS) {
  read_liberty $lib
}
read_db $::env(GILDA_ODB)
set ::clock_tree_built 1
source $::env(GILDA_SDC)
read_spef $::env(GILDA_SPEF)
set sta_recovery_removal_checks_enabled 1

# Worst slack of each check kind, one path an endpoint
set ends [find_timing_paths -path_delay min_max -group_path_count 1000000 -endpoint_path_count 1]
array set worst {}
foreach path_end $ends {
  set role [string map {" " _} [$path_end check_role]]
  set slack [$path_end slack]
  if { ![info exists worst($role)] || $slack < $worst($role) } {
    set worst($role) $slack
  }
}
puts "endpoints [llength $ends]"
foreach role [lsort [array names worst]] {
  puts "slack_ps $role [sta::format_time $worst($role) 3]"
}
puts "worst_setup_ps [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "worst_hold_ps [sta::format_time [sta::worst_slack_cmd min] 3]"

# The window of d at the lane
foreach {name delay} {d_window_setup_ps max d_window_hold_ps min} {
  set paths [find_timing_paths -to [get_ports {d[*]}] -path_delay $delay -group_path_count 1]
  if { [llength $paths] != 1 } {
    error "no $delay path ends at d"
  }
  puts "$name [sta::format_time [[lindex $paths 0] slack] 3]"
}

# Electrical limits
# sta::max_fanout_violation_count crashes in this OpenROAD, so fanout is counted here against the
# limit that the constraints set: input pins on each signal net, and output ports.
puts "slew_violations [sta::max_slew_violation_count]"
puts "cap_violations [sta::max_capacitance_violation_count]"
set fanout_violations 0
set fanout_worst 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set loads 0
  foreach iterm [$net getITerms] {
    if { [$iterm isInputSignal] } {
      incr loads
    }
  }
  foreach bterm [$net getBTerms] {
    if { [$bterm getIoType] eq "OUTPUT" } {
      incr loads
    }
  }
  if { $loads > $fanout_worst } {
    set fanout_worst $loads
  }
  if { $loads > $gilda_max_fanout } {
    incr fanout_violations
  }
}
puts "fanout_limit $gilda_max_fanout"
puts "fanout_worst $fanout_worst"
puts "fanout_violations $fanout_violations"
puts "instances [llength [get_cells *]]"
puts "done"
