# Runs the project's own tests and closes with one count line.
set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
foreach test {tests/vectors_test.tcl tests/soa_test.tcl tests/slice_wires_test.tcl tests/known_answer.tcl tests/model_test.tcl
    tests/plot_test.tcl tests/flow_reports_test.tcl tests/measure_test.tcl} {
  set status [catch {exec tclsh [file join $root $test] 2>@1} output]
  puts $output
  set counts [regexp -all -inline -line {^\S+: (\d+) passed, (\d+) failed$} $output]
  if {![llength $counts]} {
    puts "FAIL $test: no count line"
    incr failed
    continue
  }
  foreach {line good bad} $counts {
    incr passed $good
    incr failed $bad
  }
  if {$status && !$bad} {
    puts "FAIL $test: exit status without a failed count"
    incr failed
  }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
