# Times or checks the routed sequencer in OpenROAD, for scripts/selftest_flow.tcl.
# ROUTED_LIBERTY asks for timing at that corner, and its absence for the checks
set results $::env(ROUTED_RESULTS)
read_db [file join $results 6_final.odb]

if {[info exists ::env(ROUTED_LIBERTY)]} {
  # TIMING
  # One corner a session, with the extracted parasitics and the project's own constraints
  read_liberty $::env(ROUTED_LIBERTY)
  read_spef [file join $results 6_final.spef]
  read_sdc $::env(ROUTED_SDC)
  set_propagated_clock [all_clocks]
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  report_checks -path_delay max -digits 3
  report_checks -path_delay min -digits 3
  set handle [open $::env(ROUTED_REPORT) w]
  puts $handle "liberty [file tail $::env(ROUTED_LIBERTY)]"
  puts $handle "setup_slack_ns [format %.4f [worst_slack -max]]"
  puts $handle "hold_slack_ns [format %.4f [worst_slack -min]]"
  close $handle
} else {
  # CHECKS
  # DRC of the final layout, fill included, antenna nets and signal nets left without wire
  drt::check_drc -output_file $::env(ROUTED_DRC)
  set antenna_nets [check_antennas]
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
  }
  set handle [open $::env(ROUTED_REPORT) w]
  puts $handle "antenna_nets $antenna_nets"
  puts $handle "unrouted_nets $unrouted"
  close $handle
}
