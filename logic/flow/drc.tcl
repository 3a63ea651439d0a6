# routing rule check of the final database, fill included
read_db $::env(TAC_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(TAC_DRC_REPORT)

set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
  error "the rule check left no DRC category"
}

set out [open $::env(TAC_OUT) w]
puts $out "route_violations = [$category getMarkerCount]"
close $out
