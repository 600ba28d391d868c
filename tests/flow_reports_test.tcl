# Known answers of the sequencer flow's report readers, and refusal of missing or garbled reports.
set test_name flow_reports
source [file join [file dirname [info script]] check.tcl]
source [file join $root scripts flow_reports.tcl]

proc case {name} {
  global cases
  return [file join $cases $name]
}

proc refused {script} {
  return [catch {uplevel 1 $script}]
}

# TIMING
# The slow corner has the worse setup slack and the fast corner the worse hold slack
set slow [case flow_timing_slow.rpt]
set fast [case flow_timing_fast.rpt]
check "one corner read" {[dict get [read_timing $slow] setup_slack_ns] == 1.2616}
check "worst of slow then fast" {[worst_slack [list $slow $fast]] eq {1.2616 0.1514}}
check "worst of fast then slow" {[worst_slack [list $fast $slow]] eq {1.2616 0.1514}}
set negative [case flow_timing_negative.rpt]
check "negative setup slack kept with its sign" {[worst_slack [list $fast $negative]] eq {-0.3500 0.1514}}
check "missing timing report refused" {[refused {read_timing [case flow_timing_absent.rpt]}]}
check "missing corner refused" {[refused {worst_slack [list $slow [case flow_timing_absent.rpt]]}]}
check "no report refused" {[refused {worst_slack {}}]}
check "unreadable slack refused" {[refused {read_timing [case flow_timing_garbled.rpt]}]}
check "unconstrained slack refused" {[refused {read_timing [case flow_timing_unconstrained.rpt]}]}
check "missing hold slack refused" {[refused {read_timing [case flow_timing_no_hold.rpt]}]}

# DRC
# check_drc's report of the routed sequencer with two flops moved by 0.46 um: 12 violations
check "twelve violations counted" {[count_drc [case flow_drc_twelve.rpt]] == 12}
check "empty report is clean" {[count_drc [case flow_drc_clean.rpt]] == 0}
check "missing DRC report refused" {[refused {count_drc [case flow_drc_absent.rpt]}]}
check "report cut inside a violation refused" {[refused {count_drc [case flow_drc_cut.rpt]}]}
check "router error for a report refused" {[refused {count_drc [case flow_drc_garbled.rpt]}]}

# ROUTING CHECKS
set checks [read_checks [case flow_checks.rpt]]
check "antenna nets read" {[dict get $checks antenna_nets] == 2}
check "unrouted nets read" {[dict get $checks unrouted_nets] == 1}
check "missing checks report refused" {[refused {read_checks [case flow_checks_absent.rpt]}]}
check "negative count refused" {[refused {read_checks [case flow_checks_garbled.rpt]}]}
check "missing unrouted count refused" {[refused {read_checks [case flow_checks_no_unrouted.rpt]}]}

finish
