# Shared by the project's Tcl tests: paths, counts and the check itself.
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set out [file join $root build tests $test_name]
file mkdir $out
set passed 0
set failed 0

proc check {name condition} {
  global passed failed test_name
  if {[uplevel 1 [list expr $condition]]} {
    incr passed
  } else {
    incr failed
    puts "FAIL $test_name: $name"
  }
}

proc finish {} {
  global passed failed test_name
  puts "$test_name: $passed passed, $failed failed"
  exit [expr {$failed > 0}]
}
