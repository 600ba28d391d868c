# Known answers of scripts/soa.tcl through ngspice, the worst picked in both orders, and refusals.
set test_name soa
source [file join [file dirname [info script]] check.tcl]

proc generate {top netlist} {
  global root cases out
  return [catch {exec tclsh [file join $root scripts soa.tcl] [file join $out soa.spice] \
    [file join $cases $top] [file join $cases $netlist] 2>@1} message]
}

# Runs a deck beside the generated check and returns margin and worst device
proc run {deck} {
  global cases out
  file copy -force [file join $cases $deck] [file join $out $deck]
  if {[catch {exec ngspice -b [file join $out $deck] 2>@1} log]} { return {} }
  if {![regexp -line {^soa_margin_v = (\S+)$} $log -> margin]} { return {} }
  regexp -line {^soa_worst: (.*)$} $log -> worst
  return [list $margin $worst]
}

check "pair generates" {[generate soa_top.spice soa_netlist.spice] == 0}
lassign [run soa_thin_worst.sp] margin worst
check "thin gate margin 0.15 V" {[string is double -strict $margin] && abs($margin - 0.15) < 0.002}
check "thin device named" {[string match "xdut.xthin abs(v(g)-v(s))" $worst]}
lassign [run soa_thick_worst.sp] margin worst
check "thick body forward bias -0.04 V" {[string is double -strict $margin] && abs($margin + 0.04) < 0.002}
check "thick device named" {[string match "xdut.xthick *" $worst]}

check "unknown model refused" {[generate soa_bad_top.spice soa_bad_netlist.spice] != 0}
check "missing netlist refused" {[generate soa_top.spice no_such.spice] != 0}

finish
