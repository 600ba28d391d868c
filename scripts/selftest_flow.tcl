# Runs the stock flow on the self-test sequencer, then times and checks the routed design.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts flow_reports.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set liberty_folder [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set corners [list slow [file join $liberty_folder sky130_fd_sc_hd__ss_100C_1v60.lib] \
                  fast [file join $liberty_folder sky130_fd_sc_hd__ff_n40C_1v95.lib]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set cores [expr {[info exists env(FLOW_CORES)] ? $env(FLOW_CORES) : 2}]

# Under signoff the work folder is the run's own, else the build tree's
if {[info exists env(SIGNOFF_DIR)]} {
  set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
  set work [file join $root build selftest_flow]
}
# Start empty, so that an earlier run's results are never read
file delete -force $work
file mkdir $work
set results [file join $work results sky130hd selftest_sequencer base]
set route_report [file join $work reports sky130hd selftest_sequencer base 5_route_drc.rpt]

proc fail {message} {
  puts stderr "selftest_flow: $message"
  exit 1
}

proc run {log args} {
  if {[catch {exec {*}$args > $log 2>@1}]} { fail "[lindex $args 0] failed, see $log" }
}

# FLOW
# abc hangs where TMPDIR is long
set env(TMPDIR) /tmp
set begin [clock seconds]
run [file join $work flow.log] make -f [file join $flow_home Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] PROJECT_ROOT=$root WORK_HOME=$work \
  PDK_ROOT=$pdk_root NUM_CORES=$cores
set flow_seconds [expr {[clock seconds] - $begin}]

# ROUTED DESIGN
set env(ROUTED_RESULTS) $results
set env(ROUTED_SDC) [file join $root flow selftest_sequencer.sdc]
set routed [file join $root scripts selftest_routed.tcl]
set reports {}
foreach {corner liberty} $corners {
  set env(ROUTED_LIBERTY) $liberty
  set env(ROUTED_REPORT) [file join $work timing_$corner.rpt]
  run [file join $work timing_$corner.log] openroad -exit -no_init $routed
  lappend reports $env(ROUTED_REPORT)
}
unset env(ROUTED_LIBERTY)
set env(ROUTED_REPORT) [file join $work checks.rpt]
set env(ROUTED_DRC) [file join $work final_drc.rpt]
run [file join $work checks.log] openroad -exit -no_init $routed

# FIGURES
# A missing or garbled report exits 1, never a zero
if {[catch {
  lassign [worst_slack $reports] setup hold
  set route_drc [count_drc $route_report]
  set final_drc [count_drc $env(ROUTED_DRC)]
  set checks [read_checks $env(ROUTED_REPORT)]
} message]} {
  fail $message
}
foreach {corner liberty} $corners {
  set figures [read_timing [file join $work timing_$corner.rpt]]
  puts "$corner corner ([dict get $figures liberty]):\
    setup slack [dict get $figures setup_slack_ns] ns, hold slack [dict get $figures hold_slack_ns] ns"
}
set antenna [dict get $checks antenna_nets]
set unrouted [dict get $checks unrouted_nets]
puts "DRC $route_drc after detailed routing and $final_drc in the final layout,\
  antenna nets $antenna, unrouted nets $unrouted"
puts "flow took $flow_seconds s on $cores cores, work folder $work"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
# A violation that the router left and the final check still sees counts twice
puts "violations = [expr {$route_drc + $final_drc + $antenna + $unrouted}]"
