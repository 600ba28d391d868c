# Known answers of the benches' in-deck measurements, run by ngspice on driven probes.
set test_name measure
source [file join [file dirname [info script]] check.tcl]

# Sign-off's start-up file, without which ngspice reads the decks differently
set handle [open [file join $out .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $handle

# A run fails on an ngspice error or a failed measure, as a bench run does in sign-off
proc run {deck} {
  global root cases out
  set here [pwd]
  cd $out
  set status [catch {exec env ROOT=$root ngspice -b [file join $cases $deck] 2>@1} log]
  cd $here
  set result [dict create failed [expr {$status || [regexp -nocase -line {^\s*(pp)?error\M|failed!$} $log]}]]
  foreach {line name value} [regexp -all -inline -line {^([a-z_0-9]+) = (.*)$} $log] {
    dict set result $name $value
  }
  foreach {line name text} [regexp -all -inline -line {^([a-z_0-9]+): (.*)$} $log] {
    dict set result $name $text
  }
  foreach kind {read trace leakage} {
    dict set result $kind [lmap line [regexp -all -inline -line "^$kind \\S.*\$" $log] {lrange $line 1 end}]
  }
  return $result
}

proc near {result name expected tolerance} {
  if {[dict get $result failed] || ![dict exists $result $name]} { return 0 }
  set value [dict get $result $name]
  return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

proc says {result name text} {
  return [expr {![dict get $result failed] && [dict exists $result $name]
    && [string equal -nocase [dict get $result $name] $text]}]
}

# Numbers of a record line, each within the tolerance
proc record {result kind index expected tolerance} {
  if {[dict get $result failed]} { return 0 }
  set values [lindex [dict get $result $kind] $index]
  if {[llength $values] != [llength $expected]} { return 0 }
  foreach value $values wanted $expected {
    if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} { return 0 }
  }
  return 1
}

# A failed run, or one that prints no number under the name
proc refused {result name} {
  return [expr {[dict get $result failed] || ![dict exists $result $name]
    || ![string is double -strict [dict get $result $name]]}]
}

# ACCESS
set result [run measure_access_rise.sp]
check "access: rising read's slowest bit" {[near $result t_access_ns 3.0 0.01]}
set result [run measure_access_fall.sp]
check "access: falling read's slowest bit" {[near $result t_access_ns 3.2 0.01]}
set result [run measure_access_stuck.sp]
check "access: bit that never falls refused" {[refused $result t_access_ns]}

# POWER
set result [run measure_power.sp]
check "power: VDD over the accesses" {[near $result power_vdd_mw 1.0125 0.001]}
check "power: VDDH over the accesses" {[near $result power_vddh_mw 0.495 0.001]}
check "power: sum" {[near $result power_mw 1.5075 0.002]}
check "power: VNEG current out of the pin" {[near $result vneg_current_ua 2.0 0.01]}
check "power: static over the clock stop" {[near $result static_uw 123 0.5]}
set result [run measure_power_no_vddh.sp]
check "power: missing VDDH supply refused" {[refused $result power_mw]}

# TEST MODE
set result [run measure_testmode.sp]
check "testmode: normal-mode rate" {[near $result rate_normal_mv_per_ms 0.5 0.005]}
check "testmode: test-mode rate" {[near $result rate_test_mv_per_ms 10 0.05]}
check "testmode: ratio" {[near $result droop_ratio 20 0.2]}
check "testmode: VLOW in test mode" {[near $result vlow_test_v 0.012 0.0001]}
check "testmode: gmin rate" {[near $result gmin_rate_mv_per_ms 8.29e-5 0.01e-5]}
set result [run measure_testmode_flat.sp]
check "testmode: flat normal hold gives no ratio" {![dict get $result failed] && [near $result rate_normal_mv_per_ms 0 1e-6]
  && ![dict exists $result droop_ratio]}
set result [run measure_testmode_no_cell.sp]
check "testmode: missing storage node refused" {[refused $result rate_normal_mv_per_ms]}

# RETENTION
set result [run measure_retention_a.sp]
check "retention: 1's separation, second read worst" {[near $result separation_one_mv 250 0.1]}
check "retention: 0's separation, first read worst" {[near $result separation_zero_mv 120 0.1]}
check "retention: the 0 sets the separation" {[near $result separation_mv 120 0.1]}
check "retention: 1's start" {[near $result sn_one_start_v 1.75 0.0001]}
check "retention: 1's droop" {[near $result sn_droop_one_mv 15 0.01]}
check "retention: 0's rise" {[near $result sn_rise_zero_mv 19 0.01]}
check "retention: droop current" {[near $result droop_current_one_fa 1.5e6 1e3]}
check "retention: gmin current" {[near $result gmin_current_one_fa 0.175 0.0001]}
set result [run measure_retention_b.sp]
check "retention: 1's separation, first read worst" {[near $result separation_one_mv 140 0.1]}
check "retention: 0's separation, second read worst" {[near $result separation_zero_mv 180 0.1]}
check "retention: the 1 sets the separation" {[near $result separation_mv 140 0.1]}
set result [run measure_retention_missing_pulse.sp]
check "retention: missing strobe refused" {[refused $result separation_mv]}
set result [run measure_retention_no_zero.sp]
check "retention: no read of a 0 gives no separation" {[refused $result separation_mv]}

# OFFSET
set result [run measure_offset_below.sp]
check "offset: negative threshold found" {[near $result offset_mv -12.1875 0.05]}
check "offset: every read captured" {[near $result uncaptured_reads 0 0]}
set result [run measure_offset_above.sp]
check "offset: positive threshold found" {[near $result offset_mv 7.8125 0.05]}
check "offset: reads of 1 not captured" {[near $result uncaptured_reads 3 0]}
check "offset: largest uncaptured input" {[near $result uncaptured_input_mv 7.5 0.05]}
set result [run measure_offset_beyond.sp]
check "offset: one value in every read gives no offset" {![dict get $result failed] && ![dict exists $result offset_mv]}
set result [run measure_offset_missing_pulse.sp]
check "offset: missing strobe refused" {[refused $result offset_mv]}

# FUNCTION
set result [run measure_function_a.sp]
check "function: VDD peak" {[near $result vdd_peak_v 1.83 0.0001]}
check "function: VDD step, first read worst" {[near $result vdd_step_mv 12 0.05]}
check "function: VDDH dip in the test-mode write" {[near $result vddh_dip_mv 55 0.05]}
check "function: VNEG bump, second write worst" {[near $result vneg_bump_mv 22 0.05]
  && [dict exists $result vneg_worst] && [regexp {^write at (\S+)$} [dict get $result vneg_worst] -> time]
  && abs($time - 80e-9) < 1e-12}
check "function: VNEG allowance" {[near $result vneg_allowance_mv 20 0.01]}
check "function: VNEG settling, last write worst" {[near $result vneg_settle_ns 2.45 0.06]}
check "function: VLOW bump, last write worst" {[near $result vlow_bump_mv 35 0.05]}
check "function: VREF error, later read worst" {[near $result vref_error_mv 9.5 0.01]
  && [says $result vref_worst "column 3, read at 1.2e-07"]}
check "function: VREF net error" {[near $result vref_net_error_mv 6.5 0.01] && [says $result vref_net_worst "read at 1.2e-07"]}
check "function: injection mismatch" {[near $result injection_mismatch_mv 8 0.01]}
check "function: least storage node, later cell worst" {[near $result sn_least_v -0.093 0.0001]
  && [says $result sn_least_cell "column 10 row 9"]}
check "function: MR gate to drain, later cell worst" {[near $result mr_gate_drain_v 1.93 0.0001]
  && [says $result mr_gate_drain_cell "column 12 row 2"]}
check "function: VNEG current" {[near $result vneg_current_ua 2 0.01]}
check "function: VDDH current" {[near $result vddh_current_ua 5 0.01]}
check "function: test-mode entry charges" {[near $result vneg_entry_pc 0.54 0.005] && [near $result vddh_entry_pc 0.7 0.005]}
check "function: test-mode exit charges" {[near $result vneg_exit_pc 0.34 0.005] && [near $result vddh_exit_pc 0.3 0.005]}
set result [run measure_function_b.sp]
check "function: VDD peak after the reads" {[near $result vdd_peak_v 1.84 0.0001]}
check "function: VDD step, last read worst" {[near $result vdd_step_mv 11 0.05]}
check "function: VDDH dip, first write worst" {[near $result vddh_dip_mv 60 0.05]}
check "function: VNEG bump, last write worst" {[near $result vneg_bump_mv 28 0.05]
  && [dict exists $result vneg_worst] && [regexp {^write at (\S+)$} [dict get $result vneg_worst] -> time]
  && abs($time - 140e-9) < 1e-12}
check "function: VNEG allowance at -0.35 V" {[near $result vneg_allowance_mv 35 0.01]}
check "function: VNEG settling, first write worst" {[near $result vneg_settle_ns 2.95 0.06]}
check "function: VLOW bump, first write worst" {[near $result vlow_bump_mv 40 0.05]}
check "function: VREF error, earlier read worst" {[near $result vref_error_mv 11 0.01]
  && [says $result vref_worst "column 10, read at 1e-07"]}
check "function: VREF net error, first read worst" {[near $result vref_net_error_mv 7 0.01] && [says $result vref_net_worst "read at 9e-08"]}
check "function: injection mismatch, last read worst" {[near $result injection_mismatch_mv 12 0.01]}
check "function: least storage node, earlier cell worst" {[near $result sn_least_v -0.12 0.0001]
  && [says $result sn_least_cell "column 3 row 0"]}
check "function: MR gate to drain, earlier cell worst" {[near $result mr_gate_drain_v 1.92 0.0001]
  && [says $result mr_gate_drain_cell "column 3 row 0"]}
set result [run measure_function_no_release.sp]
check "function: read without a precharge release refused" {[refused $result vdd_step_mv]}

# STROBES AND VLOW SWITCH OVERLAP
set result [run measure_strobes_a.sp]
check "strobes: one a read" {[near $result strobe_errors 0 0]}
check "overlap: steps where both switches conduct" {[near $result overlap_steps 10 0]}
check "overlap: smaller current, VSS switch's" {[near $result overlap_peak_ua 3 0.001]}
set result [run measure_strobes_b.sp]
check "strobes: twice, missing and idle counted" {[near $result strobe_errors 3 0]}
check "overlap: two nanoseconds" {[near $result overlap_steps 20 0]}
check "overlap: smaller current, VNEG switch's" {[near $result overlap_peak_ua 3 0.001]}
set result [run measure_strobes_no_switch.sp]
check "overlap: missing switches refused" {[refused $result overlap_steps]}

# MODEL BENCH
set result [run measure_model_read.sp]
check "model read: three records" {[llength [dict get $result read]] == 3}
check "model read: row 2, a 1 with margin" {[record $result read 0 {2 0.9 0.25 1.8} 1e-6]}
check "model read: row 7, RBL above the reference" {[record $result read 1 {7 0.3 -0.05 0} 1e-6]}
check "model read: row 7 rewritten" {[record $result read 2 {7 1.2 0.4 1.8} 1e-6]}
check "model read: access of a fall" {[near $result access_fall_ns 2.3 0.01]}
check "model read: access of a rise" {[near $result access_rise_ns 2.6 0.01]}
set result [run measure_model_read_stuck.sp]
check "model read: DOUT that never falls refused" {[refused $result access_fall_ns]}
set result [run measure_model_hold.sp]
check "model hold: row 5" {[near $result row5_a_start_v 1.7 1e-6] && [near $result row5_a_change_mv -12 0.001]
  && [near $result row5_b_start_v 1.75 1e-6] && [near $result row5_b_change_mv -5 0.001]}
check "model hold: row 6" {[near $result row6_a_start_v 0.02 1e-6] && [near $result row6_a_change_mv 15 0.001]
  && [near $result row6_b_start_v 0.01 1e-6] && [near $result row6_b_change_mv 20 0.001]}
check "model hold: row 9" {[near $result row9_a_start_v 1.7 1e-6] && [near $result row9_a_change_mv -100 0.001]
  && [near $result row9_b_start_v 1.72 1e-6] && [near $result row9_b_change_mv -70 0.001]}
check "model hold: row 10" {[near $result row10_a_start_v 0 1e-6] && [near $result row10_a_change_mv 50 0.001]
  && [near $result row10_b_start_v 0 1e-6] && [near $result row10_b_change_mv 80 0.001]}
check "model hold: 21 traces" {[llength [dict get $result trace]] == 21}
check "model hold: traces at 0, 0.5 and 1 ms" {[record $result trace 0 {0 1.7 0.01} 1e-6]
  && [record $result trace 10 {0.5 1.694 0.02} 1e-6] && [record $result trace 20 {1 1.688 0.03} 1e-6]}
set result [run measure_model_hold_no_row.sp]
check "model hold: missing row refused" {[refused $result row10_a_change_mv]}

# WELL JUNCTIONS
set result [run measure_wells_vneg.sp]
check "wells: VNEG p-well worst" {[near $result soa_margin_well_v -0.12 0.0001]
  && [says $result soa_worst_well "VNEG p-well to deep n-well"]}
check "wells: well sets the least margin" {[near $result soa_margin_v -0.12 0.0001]
  && [says $result soa_worst "VNEG p-well to deep n-well"]}
set result [run measure_wells_vlow.sp]
check "wells: VLOW p-well worst" {[near $result soa_margin_well_v -0.15 0.0001]
  && [says $result soa_worst_well "VLOW p-well to deep n-well"]}
check "wells: worse device keeps the least margin" {[near $result soa_margin_v -0.3 0.0001]
  && [says $result soa_worst "a device"]}
set result [run measure_wells_no_vlow.sp]
check "wells: missing VLOW refused" {[refused $result soa_margin_well_v]}

# REGISTER AND CLOCK GATE
# Each search ends at its passing end, up to one step (15.6 ps setup, 30.5 ps hold) past the window
proc searched {result name window step} {
  return [near $result $name [expr {$window + $step / 2.0}] [expr {$step / 2.0 + 0.0005}]]
}
set result [run measure_register_a.sp]
check "register: clock to Q, rising Q worst" {[near $result clock_to_q_rise_ns 0.4 0.001]
  && [near $result clock_to_q_fall_ns 0.3 0.001] && [near $result clock_to_q_ns 0.4 0.001]}
check "register: setup, rising D worst" {[searched $result setup_ns 0.25 0.0156]}
check "register: hold, falling D worst" {[searched $result hold_ns 0.15 0.0305]}
set result [run measure_register_b.sp]
check "register: clock to Q, falling Q worst" {[near $result clock_to_q_rise_ns 0.35 0.001]
  && [near $result clock_to_q_fall_ns 0.45 0.001] && [near $result clock_to_q_ns 0.45 0.001]}
check "register: setup, falling D worst" {[searched $result setup_ns 0.3 0.0156]}
check "register: hold, rising D worst" {[searched $result hold_ns 0.2 0.0305]}
set result [run measure_register_stuck.sp]
check "register: Q that never moves refused" {[refused $result clock_to_q_ns]}
set result [run measure_clock_gate_a.sp]
check "clock gate: delay, rising GCLK worst" {[near $result clock_to_gclk_rise_ns 0.5 0.001]
  && [near $result clock_to_gclk_fall_ns 0.4 0.001] && [near $result clock_to_gclk_ns 0.5 0.001]}
check "clock gate: setup, enabling worst" {[searched $result setup_ns 0.3 0.0156]}
check "clock gate: hold, disabling worst" {[searched $result hold_ns 0.16 0.0305]}
set result [run measure_clock_gate_b.sp]
check "clock gate: delay, falling GCLK worst" {[near $result clock_to_gclk_rise_ns 0.35 0.001]
  && [near $result clock_to_gclk_fall_ns 0.55 0.001] && [near $result clock_to_gclk_ns 0.55 0.001]}
check "clock gate: setup, disabling worst" {[searched $result setup_ns 0.25 0.0156]}
check "clock gate: hold, enabling worst" {[searched $result hold_ns 0.22 0.0305]}
set result [run measure_clock_gate_stuck.sp]
check "clock gate: GCLK that never rises refused" {[refused $result clock_to_gclk_ns]}
set result [run measure_thin_margin_nmos.sp]
check "thin margin: NMOS worst, a kit cell least of all" {[near $result margin_v -0.12 1e-6]
  && [says $result margin_worst "xtimed.xmn abs(v(a)-v(b))"] && [near $result soa_margin_v -0.3 1e-6]
  && [says $result soa_worst "xdrive_clk.x0 v(clk)-v(vdd)"]}
set result [run measure_thin_margin_pmos.sp]
check "thin margin: PMOS worst" {[near $result margin_v -0.07 1e-6]
  && [says $result margin_worst "xtimed.xmp v(c)-v(vdd)"]}
set result [run measure_thin_margin_no_pmos.sp]
check "thin margin: missing PMOS class refused" {[refused $result margin_v]}

# DATASHEET READ
set result [run measure_read.sp]
check "read: 1's separation at the first strobe" {[near $result separation_one_mv 200 0.01]}
check "read: 0's separation at the second strobe" {[near $result separation_zero_mv 137.5 0.01]}
check "read: strobe times from each edge" {[near $result sae_one_ns 2.05 0.001] && [near $result sae_zero_ns 2.55 0.001]}
set result [run measure_read_one_strobe.sp]
check "read: missing second strobe refused" {[refused $result separation_zero_mv]}

# CHARACTERISATION
set result [run measure_cell_capacitance.sp]
check "cell capacitance: three storage nodes" {[near $result c_sn_0v_ff 2.5 0.001]
  && [near $result c_sn_1v6_ff 3.1 0.001] && [near $result c_sn_1v6_read_ff 4.2 0.001]}
set result [run measure_cell_capacitance_no_read.sp]
check "cell capacitance: missing read cell refused" {[refused $result c_sn_1v6_read_ff]}
set result [run measure_cell_hold.sp]
check "cell hold: 1's start and droop" {[near $result sn1_start_v 1.72 1e-6] && [near $result sn1_droop_mv 40 0.001]}
check "cell hold: 0's start and rise" {[near $result sn0_start_v 0.03 1e-6] && [near $result sn0_rise_mv 25 0.001]}
check "cell hold: gmin current" {[near $result gmin_sn1_fa 0.172 1e-6]}
set result [run measure_cell_hold_short.sp]
check "cell hold: run short of the millisecond refused" {[refused $result sn1_droop_mv]}
set result [run measure_cell_leakage.sp]
foreach celsius {27 70} scale {1 1.43} {
  foreach cell {vgs0 vgs2 vgs4 test} channel {2.5 4.9 8.1 0.4} resistor {1.6 0.8 0.4 3.2} {
    check "cell leakage: $cell channel at $celsius C" {[near $result mw_${cell}_${celsius}c_fa [expr {$channel * 1e9}] 1e5]}
    set node [expr {($channel + $resistor / $scale) * 1e9}]
    check "cell leakage: $cell storage node at $celsius C" {[near $result sn_${cell}_${celsius}c_fa $node 1e5]}
  }
}
set result [run measure_cell_leakage_no_test.sp]
check "cell leakage: missing test-mode transistor refused" {[refused $result mw_test_27c_fa]}
set result [run measure_cell_write_read.sp]
check "cell write: levels" {[near $result sn1_write_v 1.7 1e-6] && [near $result sn0_write_v 0.04 1e-6]
  && [near $result sn0_low_v 0.02 1e-6]}
check "cell write: time from WWL to SN" {[near $result write_time_ns 0.89437 0.001]}
check "cell write: WBL edges" {[near $result wbl_rise_ns 0.32 0.001] && [near $result wbl_fall_ns 0.24 0.001]}
check "cell read: least SN and current" {[near $result sn1_read_v 1.66 1e-6] && [near $result read_current_ua 40 0.01]}
check "cell read: threshold and overdrive" {[near $result mr_vth_v 0.4688 0.001]
  && [near $result read_overdrive_v [expr {1.66 - [dict get $result mr_vth_v]}] 2e-5]}
check "cell read: RBL drops at the strobes" {[near $result rbl1_drop_mv 600 0.1] && [near $result rbl0_drop_mv 24 0.1]}
check "cell read: 300 mV on RBL" {[near $result rbl1_300mv_ps 600 0.5]}
set result [run measure_cell_write_read_one_read.sp]
check "cell read: missing read of the 0 refused" {[refused $result rbl0_drop_mv]}

# POWER-UP ORDERS
set result [run measure_power_up.sp]
check "power-up: VLOW peak, later bump" {[near $result vlow_peak_v 0.137 1e-6]}
check "power-up: device-limit figures" {[near $result soa_margin_v -0.21 1e-6] && [near $result soa_margin_well_v 0.35 1e-6]
  && [says $result soa_worst "xmacro.xperiphery.xvlow.xmn v(vlow)-v(vneg)"]}
set result [run measure_power_up_no_vlow.sp]
check "power-up: missing VLOW refused" {[refused $result vlow_peak_v]}

# MODEL BENCH CAPACITANCE AND LEAKAGE
set result [run measure_model_capacitance.sp]
check "model capacitance: at 0 V" {[near $result c_sn_0v_ff 3 0.001]}
check "model capacitance: reverse-biased by 1.6 V" {[near $result c_sn_1v6_ff 2.1547 0.001]}
set result [run measure_model_capacitance_no_probe.sp]
check "model capacitance: missing bias source refused" {[dict get $result failed]}
set result [run measure_model_leakage.sp]
check "model leakage: 64 points" {[llength [dict get $result leakage]] == 64}
set conditions {hold_low hold_high test_low test_high}
set resistances {1e6 2e6 4e6 0.5e6}
set levels {-0.1 -0.05 0 0.05 0.1 0.15 0.2 0.3 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8}
set index 0
set wrong 0
foreach level $levels {
  foreach condition $conditions resistance $resistances {
    lassign [lindex [dict get $result leakage] $index] name at current
    if {$name ne $condition || ![string is double -strict $at] || abs($at - $level) > 1e-9
        || ![string is double -strict $current] || abs($current - $level / $resistance) > 1e-12} {
      incr wrong
    }
    incr index
  }
}
check "model leakage: each condition's current at each level" {!$wrong && ![dict get $result failed]}
set result [run measure_model_leakage_no_test_high.sp]
check "model leakage: missing test_high source refused" {[dict get $result failed]}

finish
