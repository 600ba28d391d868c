# Runs signoff on every configuration, then prints the pending list and each bench's wall time.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set status 0
foreach config [lsort [glob -nocomplain signoff/*.toml]] {
  if {[string match *.limits.toml $config]} continue
  set name [file rootname [file tail $config]]
  puts "== signoff run $config"
  set code [catch {exec signoff run $config >@stdout 2>@stderr} message]
  if {$code} {
    puts "signoff run $config: $message"
    set status 1
  }

  # WALL TIMES
  # A run's folder holds its deck (a command bench's command line), written at the start, and
  # its log, written to the end
  set times {}
  set runs {}
  foreach deck [glob -nocomplain build/signoff/$name/spec/*/*/run.sp build/signoff/$name/spec/*/*/*/run.sp \
                  build/signoff/$name/spec/*/*/command.log.cmd] {
    set log [file join [file dirname $deck] [expr {[file extension $deck] eq ".cmd" ? "command.log" : "run.log"}]]
    if {![file exists $log]} continue
    set bench [lindex [file split [string range $deck [string length build/signoff/$name/spec/] end]] 0]
    dict incr times $bench [expr {[file mtime $log] - [file mtime $deck]}]
    dict lappend runs $bench [expr {[file mtime $log] - [file mtime $deck]}]
  }
  puts "== bench wall times, $name (seconds: total, longest run, runs)"
  dict for {bench total} $times {
    set each [dict get $runs $bench]
    puts [format "%-16s %6d %6d %4d" $bench $total [tcl::mathfunc::max {*}$each] [llength $each]]
  }
}

puts "== signoff/pending"
if {[file exists signoff/pending]} {
  set handle [open signoff/pending]
  puts -nonewline [read $handle]
  close $handle
} else {
  puts "(no pending list)"
}
exit $status
