# Turns a cycle pattern from tests/cases into the pin sources and checks of a macro bench.
# Usage: tclsh scripts/vectors.tcl PATTERN OUTDIR
# Writes OUTDIR/NAME.spice (pin sources, run length) and OUTDIR/NAME.checks.spice (checks).

proc fail {message} {
  puts stderr "vectors: $message"
  exit 1
}

proc word_bits {text line} {
  if {![regexp {^(0x)?[0-9a-fA-F]{1,4}$} $text]} { fail "line $line: bad word '$text'" }
  scan [string map {0x ""} $text] %x value
  set bits {}
  for {set i 0} {$i < 16} {incr i} { lappend bits [expr {($value >> $i) & 1}] }
  return $bits
}

# Times in ns, plain digits: %g turns a millisecond hold into an exponent and drops its edges
proc ns {value} {
  set text [format %.4f $value]
  regsub {\.?0+$} $text "" text
  return $text
}

proc row_number {text line} {
  if {![string is integer -strict $text] || $text < 0 || $text > 15} { fail "line $line: bad row '$text'" }
  return $text
}

# PATTERN
proc read_pattern {file} {
  global start period edge cycles columns preloads
  set columns 16
  set preloads {}
  set start 100.0
  set period 10.0
  set edge 0.1
  set cycles {}
  set tm 0
  set din [lrepeat 16 0]
  set number 0
  set handle [open $file]
  foreach text [split [read $handle] \n] {
    incr number
    set text [string trim [regsub {#.*$} $text ""]]
    if {$text eq ""} continue
    set words [regexp -all -inline {\S+} $text]
    set arguments [lrange $words 1 end]
    switch -- [lindex $words 0] {
      start { set start [lindex $arguments 0] }
      columns {
        set count [lindex $arguments 0]
        if {![string is integer -strict $count] || $count < 1 || $count > 16} { fail "line $number: bad column count" }
        set columns $count
      }
      period { set period [lindex $arguments 0] }
      din { set din [word_bits [lindex $arguments 0] $number] }
      preload {
        # Storage nodes at the start, before the supply ramp: a 1 at VDD, above the level a
        # write leaves, a 0 at ground
        if {[llength $arguments] != 2} { fail "line $number: preload ROW WORD" }
        if {[llength $cycles]} { fail "line $number: preload comes before the first cycle" }
        lappend preloads [row_number [lindex $arguments 0] $number] [word_bits [lindex $arguments 1] $number]
      }
      tm {
        if {$arguments ni {0 1}} { fail "line $number: tm takes 0 or 1" }
        set tm $arguments
      }
      idle {
        set count [expr {[llength $arguments] ? [lindex $arguments 0] : 1}]
        if {![string is integer -strict $count] || $count < 1} { fail "line $number: bad count" }
        for {set i 0} {$i < $count} {incr i} {
          lappend cycles [dict create kind idle row 0 din $din tm $tm stop 0]
        }
      }
      write {
        if {[llength $arguments] != 2} { fail "line $number: write ROW WORD" }
        set din [word_bits [lindex $arguments 1] $number]
        lappend cycles [dict create kind write row [row_number [lindex $arguments 0] $number] \
          din $din tm $tm stop 0]
      }
      read {
        if {[llength $arguments] != 2} { fail "line $number: read ROW WORD" }
        # DIN flips at the read edge, which the data register must ignore
        set din [lmap bit $din {expr {1 - $bit}}]
        lappend cycles [dict create kind read row [row_number [lindex $arguments 0] $number] \
          expect [word_bits [lindex $arguments 1] $number] din $din tm $tm stop 0]
      }
      stop {
        if {![string is double -strict [lindex $arguments 0]] || ![llength $cycles]} {
          fail "line $number: stop NS follows a cycle"
        }
        set last [lindex $cycles end]
        dict set last stop [lindex $arguments 0]
        lset cycles end $last
      }
      default { fail "line $number: unknown command '[lindex $words 0]'" }
    }
  }
  close $handle
  if {![llength $cycles]} { fail "no cycles in $file" }
  # closing idle cycle
  lappend cycles [dict create kind idle row 0 din $din tm $tm stop 0]

  # TM SETUP
  # A change of TM is followed by two idle cycles before the next access
  set last 0
  set index 0
  foreach cycle $cycles {
    if {[dict get $cycle tm] != $last} {
      foreach next [lrange $cycles $index [expr {$index + 1}]] {
        if {[dict get $next kind] ne "idle"} { fail "TM changes less than two idle cycles before an access" }
      }
      set last [dict get $cycle tm]
    }
    incr index
  }
}

# WAVEFORMS
# Each pin is a list of {time level} points; a change is a ramp of one edge.
proc add_change {name time level} {
  global waves edge
  set last [lindex [dict get $waves $name] end 1]
  if {$last == $level} return
  dict lappend waves $name [list $time $last] [list [expr {$time + $edge}] $level]
}

proc build_waves {} {
  global start period edge cycles waves times columns
  set pins {clk a0 a1 a2 a3 re we tm}
  for {set i 0} {$i < $columns} {incr i} { lappend pins din$i }
  set waves {}
  foreach pin $pins { dict set waves $pin [list {0 0}] }
  set time $start
  set times {}
  foreach cycle $cycles {
    set setup [expr {$time - $period / 2}]
    set kind [dict get $cycle kind]
    set row [dict get $cycle row]
    for {set bit 0} {$bit < 4} {incr bit} {
      add_change a$bit $setup [expr {$kind eq "idle" ? [lindex [dict get $waves a$bit] end 1] : ($row >> $bit) & 1}]
    }
    add_change re $setup [expr {$kind eq "read"}]
    add_change we $setup [expr {$kind eq "write"}]
    add_change tm $setup [dict get $cycle tm]
    set din_time [expr {$kind eq "read" ? $time : $setup}]
    for {set bit 0} {$bit < $columns} {incr bit} {
      add_change din$bit $din_time [lindex [dict get $cycle din] $bit]
    }
    add_change clk $time 1
    add_change clk [expr {$time + $period / 2}] 0
    lappend times $time
    set time [expr {$time + $period + [dict get $cycle stop]}]
  }
  return $time
}

proc write_sources {file stop} {
  global waves preloads columns
  set handle [open $file w]
  puts $handle "* Generated by scripts/vectors.tcl from a pattern in tests/cases; do not edit."
  # The benches simulate the extracted slice, which names a cell's storage node xcellR_sn
  foreach {row bits} $preloads {
    for {set bit 0} {$bit < $columns} {incr bit} {
      set level [expr {[lindex $bits $bit] ? "{vdd}" : "0"}]
      puts $handle ".ic v(xmacro.xcolumn$bit.xslice.xcell${row}_sn)=$level"
    }
  }
  dict for {pin points} $waves {
    set text "vsource_$pin source_$pin 0 pwl("
    set count 0
    foreach point $points {
      lassign $point time level
      if {[incr count] % 8 == 0} { append text "\n+" }
      append text " [ns $time]n [expr {$level ? {{vdd}} : 0}]"
    }
    puts $handle "$text )"
  }
  puts $handle ".control\nlet t_stop = [format %.9g [expr {$stop * 1e-9}]]\n.endc"
  close $handle
}

# CHECKS
proc write_checks {file} {
  global cycles times period columns
  set handle [open $file w]
  puts $handle "* Generated by scripts/vectors.tcl from a pattern in tests/cases; do not edit."
  puts $handle ".control"
  puts $handle "let dout_errors = 0\nlet wwl_errors = 0"
  # WORDLINE EXCURSION
  # Each idle WWL against VLOW, the rail its driver holds it to, over the whole of every cycle
  # that does not write its row and has TM steady
  puts $handle "let wwl_excursion = 0\nset wwl_excursion_worst = \"none\""
  for {set row 0} {$row < 16} {incr row} {
    puts $handle "let excursion$row = abs(v(xmacro.wwl$row) - v(xmacro.xperiphery.vlow))"
  }
  set edges {}
  set write_edges {}
  set write_rows {}
  set hold_starts {}
  set hold_ends {}
  set rows {}
  set expects {}
  set cycle_edges {}
  set cycle_reads {}
  set index -1
  foreach cycle $cycles time $times {
    incr index
    set end [expr {$time + $period - 0.2 + [dict get $cycle stop]}]
    set at [ns $end]n
    if {[dict get $cycle stop] > 0} {
      lappend hold_starts [ns [expr {$time + $period}]]e-9
      lappend hold_ends [ns [expr {$time + $period + [dict get $cycle stop]}]]e-9
    }
    puts $handle "* [dict get $cycle kind] row [dict get $cycle row] at [ns $time]n"
    puts $handle "meas tran level find v(vdd) at=$at\nlet threshold = level / 2"
    if {[dict get $cycle kind] eq "write"} {
      lappend write_edges [ns $time]e-9
      lappend write_rows [dict get $cycle row]
    }
    if {[dict get $cycle kind] eq "read"} {
      lappend edges [ns $time]e-9
      lappend rows [dict get $cycle row]
      lappend expects [dict get $cycle expect]
      set bit 0
      foreach expected [lrange [dict get $cycle expect] 0 $columns-1] {
        set wrong [expr {$expected ? "lt" : "gt"}]
        puts $handle "meas tran level find v(dout$bit) at=$at"
        puts $handle "if level $wrong threshold\n  let dout_errors = dout_errors + 1\n  echo \"wrong DOUT$bit at $at\"\nend"
        incr bit
      }
    }
    # WORDLINE RAIL
    # TM for the next cycle is applied half a cycle before this one ends, and VLOW takes up to
    # two cycles to reach the new rail. Until then an idle WWL only has to lie between the rails.
    set next [expr {$index + 1 < [llength $cycles] ? $index + 1 : $index}]
    set before [expr {$index > 0 ? [dict get [lindex $cycles $index-1] tm] : 0}]
    set states [lsort -unique [list $before [dict get $cycle tm] [dict get [lindex $cycles $next] tm]]]
    for {set row 0} {$row < 16} {incr row} {
      if {[llength $states] == 1} {
        set rail [expr {$states ? "0" : "v(vneg)"}]
        puts $handle "let offset = v(xmacro.wwl$row) - $rail"
        puts $handle "meas tran level find offset at=$at"
        puts $handle "if abs(level) gt 0.05\n  let wwl_errors = wwl_errors + 1\n  echo \"WWL$row off its rail at $at\"\nend"
      } else {
        puts $handle "let offset = v(xmacro.wwl$row) - v(vneg)"
        puts $handle "meas tran level find offset at=$at"
        puts $handle "meas tran high find v(xmacro.wwl$row) at=$at"
        puts $handle "if level lt -0.05 or high gt 0.05\n  let wwl_errors = wwl_errors + 1\n  echo \"WWL$row outside the rails at $at\"\nend"
      }
    }
    # While VLOW moves to its new rail the wordlines follow it through their drivers, so the
    # excursion counts only where TM is steady
    for {set row 0} {$row < 16 && [llength $states] == 1} {incr row} {
      if {[dict get $cycle kind] eq "write" && [dict get $cycle row] == $row} continue
      puts $handle "meas tran peak max excursion$row from=[ns $time]n to=$at"
      puts $handle "if peak gt wwl_excursion\n  let wwl_excursion = peak"
      puts $handle "  set wwl_excursion_worst = \"WWL$row in the cycle at [ns $time]n\"\nend"
      puts $handle "if peak gt 0.05\n  let wwl_errors = wwl_errors + 1\n  echo \"WWL$row away from VLOW in the cycle at [ns $time]n\"\nend"
    }
    lappend cycle_edges [ns $time]e-9
    lappend cycle_reads [expr {[dict get $cycle kind] eq "read"}]
  }
  puts $handle "compose cycle_edges values [join $cycle_edges]"
  puts $handle "compose cycle_reads values [join $cycle_reads]"

  # TM CHANGES
  # Each starts half a cycle before the first cycle that carries the new state
  set changes {}
  set last 0
  foreach cycle $cycles time $times {
    if {[dict get $cycle tm] != $last} {
      lappend changes [ns [expr {$time - $period / 2}]]e-9
      set last [dict get $cycle tm]
    }
  }
  if {[llength $changes]} {
    puts $handle "compose tm_changes values [join $changes]"
  }
  if {[llength $edges]} {
    puts $handle "compose read_edges values [join $edges]"
    puts $handle "compose read_rows values [join $rows]"
    for {set bit 0} {$bit < $columns} {incr bit} {
      puts $handle "compose read_expect$bit values [lmap e $expects {lindex $e $bit}]"
    }
  }
  if {[llength $write_edges]} {
    puts $handle "compose write_edges values [join $write_edges]"
    puts $handle "compose write_rows values [join $write_rows]"
  }
  if {[llength $hold_starts]} {
    puts $handle "compose hold_starts values [join $hold_starts]"
    puts $handle "compose hold_ends values [join $hold_ends]"
  }
  puts $handle ".endc"
  close $handle
}

if {$argc != 2} { fail "usage: tclsh scripts/vectors.tcl PATTERN OUTDIR" }
lassign $argv pattern outdir
read_pattern $pattern
set stop [build_waves]
file mkdir $outdir
set name [file rootname [file tail $pattern]]
write_sources [file join $outdir $name.spice] $stop
write_checks [file join $outdir $name.checks.spice]
