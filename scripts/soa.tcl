# Writes the device-limit check of a macro bench as an ngspice control block.
# Usage: tclsh scripts/soa.tcl OUTFILE TOP NETLIST...
# TOP holds the device under test; every x-instance in it is flattened through the subcircuits
# of TOP and NETLIST, kit standard cells included, and each kit transistor and diode gets the
# limits of its type. The block leaves the least margin of all in soa_margin (device and pair in
# soa_worst) and the least of each class in soa_margin_CLASS and soa_worst_CLASS. The array's
# read transistors, the LVT NMOS of the gain cell and of the drawn slice, are a class of their
# own, array_mr, so that a cell's worst pair shows beside the periphery's.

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

# Classes in the order the block reports them
set classes {thin_nmos thin_pmos thick_nmos thick_pmos well_diode cell_nmos cell_pmos array_mr}

# Subcircuits that hold the array's cells, schematic and drawn
set array_cells {gain_cell column_slice}

proc device_type {model} {
  switch -glob -- $model {
    sky130_fd_pr__nfet_01v8* - sky130_fd_pr__special_nfet_01v8* { return thin_n }
    sky130_fd_pr__pfet_01v8* - sky130_fd_pr__special_pfet_01v8* { return thin_p }
    sky130_fd_pr__nfet_g5v0d10v5* { return thick_n }
    sky130_fd_pr__pfet_g5v0d10v5* { return thick_p }
    sky130_fd_pr__*diode* { return diode }
    sky130_fd_pr__cap_* { return passive }
    sky130_fd_pr__res_* { return passive }
    sky130_fd_sc_* { return standard_cell }
  }
  return unknown
}

proc device_class {type model in_cell in_array} {
  if {$in_array && [string match sky130_fd_pr__nfet_01v8_lvt* $model]} { return array_mr }
  switch -- $type {
    diode { return well_diode }
    thin_n - thick_n { set kind nmos }
    default { set kind pmos }
  }
  if {$in_cell} { return cell_$kind }
  return [lindex [split $type _] 0]_$kind
}

source [file join [file dirname [info script]] spice_lines.tcl]

# SUBCIRCUITS
# Returns the instance lines outside any subcircuit
set subcircuits {}
proc load_netlist {file} {
  global subcircuits
  set name ""
  set top {}
  foreach line [spice_lines $file 1] {
    set words [regexp -all -inline {\S+} $line]
    set first [lindex $words 0]
    switch -glob -- $first {
      .subckt {
        if {$name ne ""} { fail "$file: .subckt inside $name" }
        set name [lindex $words 1]
        if {$name eq "" || [string match *=* $name]} { fail "$file: .subckt with no name" }
        set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        set body {}
      }
      .ends {
        if {$name eq ""} { fail "$file: .ends outside a subcircuit" }
        set entry [dict create ports $ports body $body]
        if {[dict exists $subcircuits $name] && [dict get $subcircuits $name] ne $entry} {
          fail "$file: $name defined twice, differently"
        }
        dict set subcircuits $name $entry
        set name ""
      }
      .* {}
      [mdq]* { fail "$file: $first is a device the check cannot read; use the kit's subcircuit" }
      default {
        if {$name ne ""} {
          lappend body $words
        } elseif {[string index $first 0] eq "x"} {
          lappend top $words
        }
      }
    }
  }
  if {$name ne ""} { fail "$file: $name has no .ends" }
  return $top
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

proc has_junctions {words} {
  foreach key {ad as pd ps} {
    if {[lsearch -glob [lrange $words 1 end] $key=*] < 0} { return 0 }
  }
  return 1
}

set devices {}
set cell_count 0
proc flatten {body prefix mapping in_cell in_array} {
  global subcircuits devices cell_count array_cells
  foreach words $body {
    set element [lindex $words 0]
    if {[string index $element 0] ne "x"} continue
    set plain [instance_nodes $words]
    if {[llength $plain] < 2} { fail "$prefix$element: no nodes or no model" }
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
    set type [device_type $model]
    if {[dict exists $subcircuits $model]} {
      set ports [dict get $subcircuits $model ports]
      if {[llength $ports] != [llength $nodes]} { fail "$prefix$element: [llength $nodes] nodes for $model" }
      set inner {}
      foreach port $ports node $nodes { dict set inner $port $node }
      if {$type eq "standard_cell"} { incr cell_count }
      flatten [dict get $subcircuits $model body] "$prefix$element." $inner \
        [expr {$in_cell || $type eq "standard_cell"}] [expr {$in_array || $model in $array_cells}]
      continue
    }
    switch -- $type {
      unknown { fail "$prefix$element: unknown model $model" }
      standard_cell { fail "$prefix$element: no netlist for kit cell $model" }
      passive {}
      diode {
        if {[llength $nodes] != 2} { fail "$prefix$element: [llength $nodes] nodes for diode $model" }
        lappend devices [list $prefix$element $type [device_class $type $model $in_cell $in_array] $nodes]
      }
      default {
        if {[llength $nodes] != 4} { fail "$prefix$element: [llength $nodes] nodes for transistor $model" }
        if {![has_junctions $words]} { fail "$prefix$element: $model without ad, as, pd and ps" }
        lappend devices [list $prefix$element $type [device_class $type $model $in_cell $in_array] $nodes]
      }
    }
  }
}

# CHECKS
# checks: expression, then per class the tightest limit on it and the device that set it
set checks {}
proc add_check {device class limit expression} {
  global checks
  if {[dict exists $checks $expression $class]} {
    if {$limit >= [lindex [dict get $checks $expression $class] 0]} return
  }
  dict set checks $expression $class [list $limit $device]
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
set top_file [lindex $argv 1]
foreach file [lrange $argv 2 end] { load_netlist $file }
flatten [load_netlist $top_file] "" {} 0 0
if {![llength $devices]} { fail "no devices under $top_file" }

foreach device $devices {
  lassign $device name type class nodes
  if {$type eq "diode"} {
    lassign $nodes anode cathode
    if {$anode ne $cathode} { add_check $name $class 0 [voltage $anode $cathode] }
    continue
  }
  lassign $nodes drain gate source body
  lassign [dict get $limits $type] gate_limit drain_limit forward reverse
  foreach {a b limit} [list $gate $source $gate_limit $gate $drain $gate_limit $drain $source $drain_limit] {
    if {$a ne $b} { add_check $name $class $limit [pair_key $a $b] }
  }
  foreach junction [list $source $drain] {
    if {$junction eq $body} continue
    if {[string match *_n $type]} {
      add_check $name $class $forward [voltage $body $junction]
      add_check $name $class $reverse [voltage $junction $body]
    } else {
      add_check $name $class $forward [voltage $junction $body]
      add_check $name $class $reverse [voltage $body $junction]
    }
  }
}

# BLOCK
foreach class $classes {
  dict set device_count $class 0
  dict set check_count $class 0
}
foreach device $devices { dict incr device_count [lindex $device 2] }
set check_total 0
dict for {expression entries} $checks {
  foreach class [dict keys $entries] {
    dict incr check_count $class
    incr check_total
  }
}
set summary {}
foreach class $classes {
  lappend summary "$class [dict get $device_count $class] devices [dict get $check_count $class] checks"
}

# Each expression is taken once; pairs shared by classes compare one peak against each limit.
# The block keeps its own vectors in a plot of their own and names the simulation's plot: ngspice
# seeks a name through every vector of a plot, which made the block 20 times slower in the macro's.
proc plot_expression {expression} {
  return [regsub -all {v\(([^)]+)\)} $expression {{$soa_plot}.\1}]
}

set handle [open $outfile w]
puts $handle "* Generated by scripts/soa.tcl from the project's netlists; do not edit."
set own [llength [lsearch -all -not -glob -index 2 $devices cell_*]]
puts $handle "* [llength $devices] devices, $own of ours and the rest in $cell_count kit cells, $check_total checks"
puts $handle "* [join $summary {, }]"
puts $handle ".control\nset soa_plot = \$curplot\nsetplot new\nset soa_scratch = \$curplot"
set results [concat {{}} $classes]
foreach class $results {
  set suffix [expr {$class eq "" ? "" : "_$class"}]
  puts $handle "let soa_margin$suffix = 1000\nset soa_worst$suffix = none"
}
dict for {expression entries} $checks {
  if {[dict size $entries] == 1} {
    set peak "vecmax([plot_expression $expression])"
  } else {
    puts $handle "let soa_peak = vecmax([plot_expression $expression])"
    set peak soa_peak
  }
  dict for {class entry} $entries {
    lassign $entry limit device
    puts $handle "let soa_check = $limit - $peak"
    puts $handle "if soa_check lt soa_margin_$class\n  let soa_margin_$class = soa_check"
    puts $handle "  set soa_worst_$class = \"$device $expression\"\nend"
  }
}
puts $handle "* LEAST OF ALL CLASSES"
foreach class $classes {
  puts $handle "if soa_margin_$class lt soa_margin\n  let soa_margin = soa_margin_$class"
  puts $handle "  set soa_worst = \"\$soa_worst_$class\"\nend"
}
puts $handle "setplot \$soa_plot"
foreach class $results {
  set suffix [expr {$class eq "" ? "" : "_$class"}]
  puts $handle "let soa_margin$suffix = {\$soa_scratch}.soa_margin$suffix"
}
puts $handle "destroy \$soa_scratch\n.endc"
close $handle
puts "soa: [llength $devices] devices, $check_total checks, $cell_count kit cells"
