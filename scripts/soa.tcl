# Writes the device-limit check of a macro bench as an ngspice control block.
# Usage: tclsh scripts/soa.tcl OUTFILE TOP NETLIST...
# TOP is the bench file that instantiates the macro; every subcircuit of the project found in
# NETLIST is flattened under it, and each kit transistor and diode gets the limits of its type.
# Kit standard cells sit on VDD alone and are left out; the bench reports peak VDD for them.

proc fail {message} {
  puts stderr "soa: $message"
  exit 1
}

# Limits of the kit's device details, operating voltages: gate, drain-source, body forward, body reverse
set limits {
  thin_n  {1.95 1.95 0.3 1.95}
  thin_p  {1.95 1.95 0.1 1.95}
  thick_n {5.5 11.0 0.0 5.5}
  thick_p {5.5 11.0 0.0 5.5}
}

proc device_type {model} {
  switch -glob -- $model {
    sky130_fd_pr__nfet_01v8* { return thin_n }
    sky130_fd_pr__pfet_01v8* { return thin_p }
    sky130_fd_pr__nfet_g5v0d10v5* { return thick_n }
    sky130_fd_pr__pfet_g5v0d10v5* { return thick_p }
    sky130_fd_pr__*diode* { return diode }
    sky130_fd_pr__cap_* { return passive }
    sky130_fd_pr__res_* { return passive }
    sky130_fd_sc_* { return standard_cell }
  }
  return unknown
}

# Joined logical lines of a SPICE file, lower case, comments dropped
proc spice_lines {file} {
  if {![file readable $file]} { fail "cannot read $file" }
  set handle [open $file]
  set lines {}
  foreach text [split [string tolower [read $handle]] \n] {
    if {[regexp {^\s*\*} $text] || [string trim $text] eq ""} continue
    if {[string index $text 0] eq "+"} {
      lset lines end "[lindex $lines end] [string range $text 1 end]"
    } else {
      lappend lines $text
    }
  }
  close $handle
  return $lines
}

# SUBCIRCUITS
set subcircuits {}
proc load_netlist {file} {
  global subcircuits
  set name ""
  foreach line [spice_lines $file] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
      .subckt {
        set name [lindex $words 1]
        set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        dict set subcircuits $name [dict create ports $ports body {}]
      }
      .ends { set name "" }
      default {
        if {$name ne ""} { dict with subcircuits $name { lappend body $words } }
      }
    }
  }
}

# Instance words without parameters: nodes then the subcircuit or model name
proc instance_nodes {words} {
  set plain {}
  foreach word [lrange $words 1 end] {
    if {[string match *=* $word]} break
    lappend plain $word
  }
  return $plain
}

set devices {}
set skipped 0
proc flatten {body prefix mapping} {
  global subcircuits devices skipped
  foreach words $body {
    set element [lindex $words 0]
    if {[string index $element 0] ne "x"} continue
    set plain [instance_nodes $words]
    set model [lindex $plain end]
    set nodes {}
    foreach node [lrange $plain 0 end-1] {
      if {[dict exists $mapping $node]} {
        lappend nodes [dict get $mapping $node]
      } elseif {$node eq "0" || $prefix eq ""} {
        lappend nodes $node
      } else {
        lappend nodes $prefix$node
      }
    }
    if {[dict exists $subcircuits $model]} {
      set ports [dict get $subcircuits $model ports]
      if {[llength $ports] != [llength $nodes]} { fail "$prefix$element: [llength $nodes] nodes for $model" }
      set inner {}
      foreach port $ports node $nodes { dict set inner $port $node }
      flatten [dict get $subcircuits $model body] "$prefix$element." $inner
      continue
    }
    set type [device_type $model]
    switch -- $type {
      unknown { fail "$prefix$element: unknown model $model" }
      passive {}
      standard_cell { incr skipped }
      default { lappend devices [list $prefix$element $type $nodes] }
    }
  }
}

# CHECKS
# Each check is: limit, expression whose largest value must stay within it
set checks {}
proc add_check {device limit expression} {
  global checks
  if {![dict exists $checks $expression]} { dict set checks $expression [list $limit $device] }
}

proc voltage {a b} {
  if {$a eq "0"} { return "-v($b)" }
  if {$b eq "0"} { return "v($a)" }
  return "v($a)-v($b)"
}

proc pair_key {a b} {
  lassign [lsort [list $a $b]] first second
  return "abs([voltage $first $second])"
}

if {$argc < 3} { fail "usage: tclsh scripts/soa.tcl OUTFILE TOP NETLIST..." }
set outfile [lindex $argv 0]
foreach file [lrange $argv 2 end] { load_netlist $file }
set top {}
foreach line [spice_lines [lindex $argv 1]] {
  if {[string index $line 0] eq "x"} { lappend top [regexp -all -inline {\S+} $line] }
}
flatten $top "" {}
if {![llength $devices]} { fail "no devices under [lindex $argv 1]" }

foreach device $devices {
  lassign $device name type nodes
  if {$type eq "diode"} {
    lassign $nodes anode cathode
    if {$anode ne $cathode} { add_check $name 0 [voltage $anode $cathode] }
    continue
  }
  lassign $nodes drain gate source body
  lassign [dict get $limits $type] gate_limit drain_limit forward reverse
  foreach {a b limit} [list $gate $source $gate_limit $gate $drain $gate_limit $drain $source $drain_limit] {
    if {$a ne $b} { add_check $name $limit [pair_key $a $b] }
  }
  foreach junction [list $source $drain] {
    if {$junction eq $body} continue
    if {[string match *_n $type]} {
      add_check $name $forward [voltage $body $junction]
      add_check $name $reverse [voltage $junction $body]
    } else {
      add_check $name $forward [voltage $junction $body]
      add_check $name $reverse [voltage $body $junction]
    }
  }
}

set handle [open $outfile w]
puts $handle "* Generated by scripts/soa.tcl from the project's netlists; do not edit."
puts $handle "* [llength $devices] devices, [dict size $checks] checks, $skipped kit standard cells left out"
puts $handle ".control\nlet soa_margin = 1000\nset soa_worst = none"
dict for {expression entry} $checks {
  lassign $entry limit device
  puts $handle "let margin = $limit - vecmax($expression)"
  puts $handle "if margin lt soa_margin\n  let soa_margin = margin\n  set soa_worst = \"$device $expression\"\nend"
}
puts $handle ".endc"
close $handle
puts "soa: [llength $devices] devices, [dict size $checks] checks, $skipped standard cells left out"
