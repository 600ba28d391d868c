# Readers of the sequencer flow's reports. Each raises an error on a missing or garbled report.

proc read_report {path} {
  if {![file isfile $path]} { error "missing report $path" }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

source [file join [file dirname [info script]] figures.tcl]

# TIMING
# One corner's report from scripts/selftest_routed.tcl: liberty, setup_slack_ns, hold_slack_ns
proc read_timing {path} {
  set figures {}
  foreach line [split [read_report $path] \n] {
    if {[string trim $line] eq ""} continue
    if {![regexp {^(\S+) (\S+)$} $line -> name value]} { error "$path: unreadable line '$line'" }
    if {$name ni {liberty setup_slack_ns hold_slack_ns}} { error "$path: unknown figure '$name'" }
    if {[dict exists $figures $name]} { error "$path: $name given twice" }
    dict set figures $name $value
  }
  foreach name {liberty setup_slack_ns hold_slack_ns} {
    if {![dict exists $figures $name]} { error "$path: no $name" }
  }
  # An unconstrained design reports a slack of about 1e30
  foreach name {setup_slack_ns hold_slack_ns} {
    set value [dict get $figures $name]
    if {![is_number $value] || abs($value) > 1000} {
      error "$path: $name unreadable or unconstrained: '$value'"
    }
  }
  return $figures
}

# Worst setup and hold slack over the corners' reports
proc worst_slack {paths} {
  if {![llength $paths]} { error "no timing report" }
  set setup ""
  set hold ""
  foreach path $paths {
    set figures [read_timing $path]
    set value [dict get $figures setup_slack_ns]
    if {$setup eq "" || $value < $setup} { set setup $value }
    set value [dict get $figures hold_slack_ns]
    if {$hold eq "" || $value < $hold} { set hold $value }
  }
  return [list $setup $hold]
}

# DRC
# The detailed router's report: three lines a violation, and an empty file when clean
proc count_drc {path} {
  set count 0
  set expect type
  foreach line [split [read_report $path] \n] {
    if {[string trim $line] eq ""} continue
    switch $expect {
      type {
        if {![regexp {^violation type: \S} $line]} { error "$path: unreadable line '$line'" }
        incr count
        set expect sources
      }
      sources {
        if {![regexp {^\s+srcs:} $line]} { error "$path: unreadable line '$line'" }
        set expect box
      }
      box {
        if {![regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
          error "$path: unreadable line '$line'"
        }
        set expect type
      }
    }
  }
  if {$expect ne "type"} { error "$path: last violation cut short" }
  return $count
}

# ROUTING CHECKS
# From scripts/selftest_routed.tcl: antenna_nets and unrouted_nets, whole counts
proc read_checks {path} {
  set figures {}
  foreach line [split [read_report $path] \n] {
    if {[string trim $line] eq ""} continue
    if {![regexp {^(antenna_nets|unrouted_nets) (\S+)$} $line -> name value]} {
      error "$path: unreadable line '$line'"
    }
    if {![string is digit -strict $value]} { error "$path: $name not a count: '$value'" }
    if {[dict exists $figures $name]} { error "$path: $name given twice" }
    dict set figures $name $value
  }
  foreach name {antenna_nets unrouted_nets} {
    if {![dict exists $figures $name]} { error "$path: no $name" }
  }
  return $figures
}
