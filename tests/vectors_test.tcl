# Known answers of scripts/vectors.tcl on small patterns, and refusal of broken ones.
set test_name vectors
source [file join [file dirname [info script]] check.tcl]

proc generate {pattern} {
  global root cases out
  return [catch {exec tclsh [file join $root scripts vectors.tcl] [file join $cases $pattern] $out 2>@1} message]
}

proc slurp {file} {
  set handle [open $file]
  set text [read $handle]
  close $handle
  return $text
}

# KNOWN ANSWER
# Cycles start at 100 ns every 10 ns: idle 100, write 110, read 120, closing idle 130.
check "small pattern runs" {[generate vectors_small.pattern] == 0}
set sources [slurp [file join $out vectors_small.spice]]
set checks [slurp [file join $out vectors_small.checks.spice]]
check "write enable rises half a cycle before the write" {[string first "105n 0 105.1n {vdd}" [regsub -all {\n\+} [lindex [regexp -inline -line {^vsource_we .*(\n\+.*)*} $sources] 0] ""]] >= 0}
check "address bit 1 set for row 3" {[regexp -line {^vsource_a1 source_a1 0 pwl\( 0n 0 105n 0 105.1n \{vdd\}} $sources]}
check "address bit 2 stays low" {[regexp -line {^vsource_a2 source_a2 0 pwl\( 0n 0 \)} $sources]}
check "DIN flips at the read edge, not before" {[string first "120n {vdd} 120.1n 0" $sources] >= 0}
check "run ends after the closing idle" {[regexp {let t_stop = 1.4e-07} $sources]}
check "read edge recorded" {[regexp {compose read_edges values 120e-9\s} $checks]}
check "write edge recorded" {[regexp {compose write_edges values 110e-9\s} $checks]}
check "bit 0 expected high, checked at the end of the read" {[regexp {meas tran level find v\(dout0\) at=129.8n\nif level lt threshold} $checks]}
check "bit 1 expected low" {[regexp {meas tran level find v\(dout1\) at=129.8n\nif level gt threshold} $checks]}
check "idle wordlines held to VNEG" {[regexp {let offset = v\(xmacro.wwl15\) - v\(vneg\)} $checks]}

# WORDLINE EXCURSION
# Every cycle checks each WWL against VLOW over its whole length, except the row it writes
check "write cycle leaves its own row out" {![regexp {max excursion3 from=110n} $checks]}
check "write cycle checks the other rows" {[regexp {meas tran peak max excursion2 from=110n to=119.8n} $checks]}
check "read cycle checks the row it reads" {[regexp {meas tran peak max excursion3 from=120n to=129.8n} $checks]}
check "excursion taken against VLOW" {[regexp {let excursion5 = abs\(v\(xmacro.wwl5\) - v\(xmacro.xperiphery.vlow\)\)} $checks]}
check "written rows recorded" {[regexp {compose write_rows values 3\s} $checks]}

# Known answers through ngspice: the written row's pulse and a VLOW bump that the wordlines
# follow count nothing, and the larger excursion is the worst in either order
proc run {deck} {
  global cases out
  file copy -force [file join $cases $deck] [file join $out $deck]
  if {[catch {exec ngspice -b [file join $out $deck] 2>@1} log]} { return {} }
  set result {}
  foreach name {dout_errors wwl_errors wwl_excursion_v} {
    if {[regexp -line "^$name = (\\S+)\$" $log -> value]} { dict set result $name $value }
  }
  if {[regexp -line {^wwl_excursion_worst: (.*)$} $log -> worst]} { dict set result worst $worst }
  return $result
}
proc near {result name expected} {
  return [expr {[dict exists $result $name] && [string is double -strict [dict get $result $name]]
    && abs([dict get $result $name] - $expected) < 0.002}]
}
set result [run vectors_excursion_a.sp]
check "read cycle's dip is the worst excursion" {[near $result wwl_excursion_v 0.12]
  && [dict exists $result worst] && [string equal -nocase [dict get $result worst] "WWL5 in the cycle at 120n"]}
check "two wordlines counted, none at the cycles' ends" {[near $result wwl_errors 2]}
check "DOUT right" {[near $result dout_errors 0]}
set result [run vectors_excursion_b.sp]
check "closing idle's rise is the worst in the other order" {[near $result wwl_excursion_v 0.12]
  && [dict exists $result worst] && [string equal -nocase [dict get $result worst] "WWL7 in the cycle at 130n"]}
check "written row counted in the read cycle" {[near $result wwl_errors 3]}

# TEST MODE RAIL
# TM changes half a cycle before the cycle that carries it and VLOW takes up to two cycles
# to follow, so a wordline is held to its rail only where TM was steady for the cycles before
# and after the check; between, it must lie between the rails.
check "test-mode pattern runs" {[generate vectors_test_mode.pattern] == 0}
set checks [slurp [file join $out vectors_test_mode.checks.spice]]
set blocks [regexp -all -inline {\* \w+ row \d+ at [0-9.]+n\n[^*]*} $checks]
check "six cycles checked, with the closing idle" {[llength $blocks] == 6}
check "first idle after TM rises lies between the rails" {[regexp {if level lt -0.05 or high gt 0.05} [lindex $blocks 0]]}
check "second idle in test mode held to ground" {[regexp {let offset = v\(xmacro.wwl0\) - 0\n} [lindex $blocks 1]]}
check "read before leaving test mode lies between the rails" {[regexp {if level lt -0.05 or high gt 0.05} [lindex $blocks 2]]}
check "second idle after leaving held to VNEG" {[regexp {let offset = v\(xmacro.wwl0\) - v\(vneg\)} [lindex $blocks 4]]}
check "no excursion while VLOW moves after TM rises" {![regexp {max excursion} [lindex $blocks 0]]}
check "excursion against VLOW in test mode's steady idle" {[regexp {max excursion0 } [lindex $blocks 1]]}
check "excursion in the steady idle after leaving" {[regexp {max excursion0 } [lindex $blocks 4]]}
check "only the read counts a strobe" {[regexp {compose cycle_reads values 0 0 1 0 0 0\s} $checks]}
check "TM rise and fall half a cycle before their first cycles" {[regexp {compose tm_changes values 95e-9 125e-9\s} $checks]}
check "read one idle cycle after TM refused" {[generate vectors_short_setup.pattern] != 0}

# ONE COLUMN
check "one-column pattern runs" {[generate vectors_one_column.pattern] == 0}
set checks [slurp [file join $out vectors_one_column.checks.spice]]
check "DOUT0 checked" {[regexp {v\(dout0\)} $checks]}
check "DOUT1 not checked" {![regexp {v\(dout1\)} $checks]}
check "no expectation for bit 1" {![regexp {read_expect1} $checks]}

# PRELOAD
check "preload pattern runs" {[generate vectors_preload.pattern] == 0}
set sources [slurp [file join $out vectors_preload.spice]]
check "row 2 bit 1 starts at VDD" {[string first ".ic v(xmacro.xcolumn1.xslice.xcell2_sn)=\{vdd\}" $sources] >= 0}
check "row 2 bit 0 starts at ground" {[string first ".ic v(xmacro.xcolumn0.xslice.xcell2_sn)=0" $sources] >= 0}
check "row 9 bit 0 starts at VDD" {[string first ".ic v(xmacro.xcolumn0.xslice.xcell9_sn)=\{vdd\}" $sources] >= 0}
check "no storage node past the pattern's columns" {![regexp {xcolumn2\.} $sources]}
check "preload after a cycle refused" {[generate vectors_late_preload.pattern] != 0}

# LONG HOLD
# Cycles at 100, 110 and, after the 1 ms hold that follows the idle, 1000120 ns: the read's
# clock edge and its 0.1 ns rise keep their own times
check "long-hold pattern runs" {[generate vectors_long_hold.pattern] == 0}
set sources [slurp [file join $out vectors_long_hold.spice]]
set checks [slurp [file join $out vectors_long_hold.checks.spice]]
check "clock edge after the hold kept to 0.1 ns" {[string first "1000120n 0 1000120.1n {vdd}" [regsub -all {\n\+} [lindex [regexp -inline -line {^vsource_clk .*(\n\+.*)*} $sources] 0] ""]] >= 0}
check "read checked at the end of its cycle" {[regexp {meas tran level find v\(dout0\) at=1000129.8n} $checks]}
check "hold recorded in seconds" {[regexp {compose hold_starts values 120e-9\s} $checks] && [regexp {compose hold_ends values 1000120e-9\s} $checks]}

# BROKEN PATTERNS
check "bad word refused" {[generate vectors_bad_word.pattern] != 0}
check "unknown command refused" {[generate vectors_bad_command.pattern] != 0}
check "empty pattern refused" {[generate vectors_empty.pattern] != 0}
check "missing pattern refused" {[generate no_such.pattern] != 0}

finish
