# worst setup and hold slack at one library corner on the final database
set results $::env(TAC_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(TAC_LIB)
set ::clock_tree_built 1
read_sdc $::env(TAC_SDC_FILE)
read_spef $results/6_final.spef
sta::set_recovery_removal_checks_enabled 1
check_setup -verbose

set out [open $::env(TAC_OUT) w]
foreach {delay figure} [list max $::env(TAC_SETUP_FIGURE) min $::env(TAC_HOLD_FIGURE)] {
  report_checks -path_delay $delay -group_path_count 5 -fields {slew cap fanout} -digits 3
  report_worst_slack -$delay -digits 3

  # An empty timing graph reports an infinite slack, which must not pass.
  set slack [sta::worst_slack -$delay]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no timed path at $::env(TAC_LIB) for $figure: worst slack $slack"
  }
  puts $out [format "%s = %.3f" $figure $slack]
}
close $out
