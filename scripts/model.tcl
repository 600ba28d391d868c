set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]

proc fail {message} {
    puts "model: $message"
    exit 1
}

# SETTINGS
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD
              SIGNOFF_VDDH SIGNOFF_VNEG} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set, so this runs under signoff only"
    }
}
set run_dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set celsius $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set vddh $env(SIGNOFF_VDDH)
set vneg $env(SIGNOFF_VNEG)
# The host's reference step, as the transistor benches take it
set reference_file [file join $root bench reference.spice]
if {[catch {open $reference_file} handle]} {
    fail "cannot read $reference_file"
}
set reference_text [read $handle]
close $handle
if {![regexp -line {^\.param reference_step = ([0-9.eE+-]+)$} $reference_text -> reference_step]
        || ![string is double -strict $reference_step]} {
    fail "no reference_step in $reference_file"
}

# gmin of the hold deck, and the retention search's limit and resolution
set gmin_s 1e-19
set limit_ms 100000
set resolution_ms 0.5

set handle [open [file join $run_dir .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck"
close $handle

# SIMULATION
# Any ngspice error or aborted analysis fails the bench, as it voids a signoff run. ROOT goes
# into ngspice's environment too, which fills it into the includes of included files.
proc simulate {deck {name ""} {more {}}} {
    global root run_dir env
    if {$name eq ""} {
        set name $deck
    }
    set handle [open [file join $root bench model $deck.sp]]
    set text [read $handle]
    close $handle
    set text [string map [concat [list {$HEADER} $env(SIGNOFF_HEADER) {$NETLIST} $env(SIGNOFF_NETLIST) \
        {$ROOT} $root] $more] $text]
    set deck_path [file join $run_dir $name.sp]
    set log_path [file join $run_dir $name.log]
    set handle [open $deck_path w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec env ROOT=$root sh -c "cd '$run_dir' && timeout 1500 ngspice -b '$deck_path' > '$log_path' 2>&1"}]} {
        fail "ngspice failed on $name, see $log_path"
    }
    set handle [open $log_path]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|aborted} $line]} {
            fail "ngspice reported '[string trim $line]' in $name, see $log_path"
        }
    }
    return $log
}

proc compile {bench} {
    global root run_dir
    set output [file join $run_dir $bench.vvp]
    if {[catch {exec iverilog -g2012 -I [file join $root bench model] -o $output \
            [file join $root model phegainram.sv] [file join $root bench model $bench.sv] 2>@1} message]} {
        fail "iverilog failed on $bench: $message"
    }
    return $output
}

proc run_model {program parameters arguments} {
    global vdd vddh vneg reference_step
    if {[catch {exec vvp -n $program +phegainram_parameters=$parameters +vdd=$vdd +vddh=$vddh \
            +vneg=$vneg +reference_step=$reference_step {*}$arguments 2>@1} output]} {
        fail "the model failed: $output"
    }
    return $output
}

proc write_parameters {path values note} {
    set handle [open $path w]
    puts $handle "# $note"
    foreach name {temperature_c storage_capacitance_ff written_one_v written_zero_v
                  sense_threshold_v access_time_ns channel_current_fa subthreshold_slope_mv
                  body_coefficient_v_per_v early_voltage_v junction_current_fa} {
        puts $handle "$name = [format %.6g [dict get $values $name]]"
    }
    close $handle
}

# LEAKAGE
# Fitted to DC operating points of the gain cell, SN held at 16 levels in each hold condition.
# The 1 ms holds that the model is judged against take no part in the fit.
if {[catch {fit_leakage [parse_leakage [simulate leakage]] $celsius $vdd $vneg} law]} {
    fail "leakage fit: $law"
}

# CAPACITANCE
# The drawn cell's SN with its wiring, the mean of 0 V and 1.6 V
if {[catch {parse_figures [simulate capacitance] {c_sn_0v_ff c_sn_1v6_ff}} capacitance]} {
    fail "capacitance: $capacitance"
}
set capacitance_ff [expr {([dict get $capacitance c_sn_0v_ff] + [dict get $capacitance c_sn_1v6_ff]) / 2.0}]

# HOLDS
# Drawn slice, rows 5 and 6 with the gate at VNEG, rows 9 and 10 at ground. Hold A has WBL
# low, hold B high.
set hold_log [simulate hold]
set hold_names {}
foreach row {5 6 9 10} {
    foreach hold {a b} {
        lappend hold_names row${row}_${hold}_start_v row${row}_${hold}_change_mv
    }
}
if {[catch {parse_figures $hold_log $hold_names} levels]} {
    fail "hold: $levels"
}
if {[catch {parse_records $hold_log trace 3} transistor_trace] || [llength $transistor_trace] != 21} {
    fail "hold: traces unreadable or not 21 samples"
}

# Each condition: row, hold, stored value, WBL high, test mode
set conditions {
    one_opposite       5  a 1 0 0
    zero_opposite      6  b 0 1 0
    one_equal          5  b 1 1 0
    zero_equal         6  a 0 0 0
    test_one_opposite  9  a 1 0 1
    test_zero_opposite 10 b 0 1 1
    test_one_equal     9  b 1 1 1
    test_zero_equal    10 a 0 0 1
}

# READS
# Periphery and drawn slice. Fourteen rows start at set levels and are read; the written rows 5
# and 6 give the written levels and, read last, the access time. A first pass spans the
# threshold of every corner in 50 mV steps; a second spans the two levels where DOUT flipped,
# 20 mV wider on each side. A level set at time 0 moves by coupling in the supply ramp, so
# each read's own SN counts. The sense threshold lies midway between the highest SN read as 0
# and the lowest read as 1 in the second pass.
set level_rows {0 1 2 3 4 7 8 9 10 11 12 13 14 15}

proc read_pass {pass set_levels} {
    global level_rows vdd
    set lines {}
    foreach row $level_rows level $set_levels {
        lappend lines ".ic v(xmacro.xcolumn0.xslice.xcell${row}_sn)=[format %.4f $level]"
    }
    set log [simulate read read_$pass [list {$LEVELS} [join $lines \n]]]
    if {[catch {parse_records $log read 4} reads] || [llength $reads] != 16} {
        fail "read pass $pass: read lines unreadable or not 16"
    }
    if {[catch {parse_figures $log {access_fall_ns access_rise_ns}} access]} {
        fail "read pass $pass: $access"
    }
    set result [dict create access $access set $set_levels levels {} margins {} bits {}]
    foreach record $reads {
        lassign $record row level margin data
        set row [expr {int($row)}]
        set bit [expr {$data > $vdd / 2 ? 1 : 0}]
        if {$row == 5} {
            dict set result written_one $level
            set one $bit
        } elseif {$row == 6} {
            dict set result written_zero $level
            set zero $bit
        } else {
            dict lappend result levels $level
            dict lappend result margins $margin
            dict lappend result bits $bit
        }
    }
    if {![info exists one] || ![info exists zero] || [llength [dict get $result levels]] != 14} {
        fail "read pass $pass: rows 5 and 6 and fourteen level rows expected"
    }
    if {$one != 1 || $zero != 0} {
        fail "read pass $pass: the written 1 or 0 read wrong on DOUT"
    }
    return $result
}

set first [read_pass 1 [lmap step {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {expr {0.55 + 0.05 * $step}}]]
if {[catch {sense_threshold [dict get $first levels] [dict get $first margins]} margin_threshold]} {
    fail "first read pass: $margin_threshold"
}
if {[catch {flip_bracket [dict get $first set] [dict get $first bits]} bracket]} {
    fail "first read pass, set levels: $bracket"
}
lassign $bracket low high
set low [expr {$low - 0.02}]
set high [expr {$high + 0.02}]
set second [read_pass 2 [lmap step {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {expr {$low + ($high - $low) * $step / 13.0}}]]
if {[catch {flip_bracket [dict get $second levels] [dict get $second bits]} bracket]} {
    fail "second read pass: $bracket"
}
set threshold [expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}]
set threshold_step [expr {[lindex $bracket 1] - [lindex $bracket 0]}]
set access [dict get $first access]
set access_ns [expr {max([dict get $access access_fall_ns], [dict get $access access_rise_ns])}]
set written_one [dict get $first written_one]
set written_zero [dict get $first written_zero]

# PARAMETERS
set parameters [dict create \
    temperature_c $celsius \
    storage_capacitance_ff $capacitance_ff \
    written_one_v $written_one \
    written_zero_v $written_zero \
    sense_threshold_v $threshold \
    access_time_ns $access_ns \
    channel_current_fa [expr {[dict get $law current] * 1e15}] \
    subthreshold_slope_mv [expr {[dict get $law slope] * 1e3}] \
    body_coefficient_v_per_v [dict get $law body] \
    early_voltage_v [dict get $law early] \
    junction_current_fa [expr {[dict get $law junction] * 1e15}]]
set parameter_file [file join $run_dir phegainram.parameters]
write_parameters $parameter_file $parameters \
    "Model parameters at $corner, $celsius C, VDD $vdd V, VDDH $vddh V, VNEG $vneg V, from scripts/model.tcl"

# MODEL HOLDS
# One run for each WBL level and test mode. Each starts from the transistors' own levels after
# the write, so that the droops compare the leakage law alone.
set hold_program [compile hold]
foreach {hold bitline_high test_mode} {a 0 0 b 1 0 a 0 1 b 1 1} {
    set one_row [expr {$test_mode ? 9 : 5}]
    set zero_row [expr {$test_mode ? 10 : 6}]
    set values $parameters
    dict set values written_one_v [dict get $levels row${one_row}_${hold}_start_v]
    dict set values written_zero_v [dict get $levels row${zero_row}_${hold}_start_v]
    set path [file join $run_dir hold_${hold}_test${test_mode}.parameters]
    write_parameters $path $values "Model parameters of $parameter_file, starting from the transistors' levels of hold $hold"
    set output [run_model $hold_program $path [list +bitline_high=$bitline_high +test_mode=$test_mode]]
    if {[catch {parse_figures $output {one_start_v one_change_mv zero_start_v zero_change_mv}} model]
            || [catch {parse_records $output trace 3} trace] || [llength $trace] != 21} {
        fail "model hold $hold, test mode $test_mode: unreadable output"
    }
    dict set model_holds $hold$test_mode $model
    dict set model_traces $hold$test_mode $trace
}

# RETENTION
set retention_output [run_model [compile retention] $parameter_file \
    [list +limit_ms=$limit_ms +resolution_ms=$resolution_ms]]
if {[catch {parse_figures $retention_output {retention_ms retention_trials}} retention]} {
    fail "model retention: $retention"
}

# FIGURES
puts "model parameters at $corner, $celsius C, VNEG $vneg V, written to $parameter_file"
puts "leakage from DC points of the schematic gain cell, capacitance, holds and reads from the drawn slice"
puts "sense threshold where DOUT flips, margin threshold where RBL meets the reference at the strobe"
dict for {name value} $parameters {
    puts "$name = [format %.6g $value]"
}
puts "leakage_fit_points = [dict get $law points]"
puts "leakage_fit_residual_pct = [format %.3g [dict get $law residual_pct]]"
puts "margin_threshold_v = [format %.4g $margin_threshold]"
puts "sense_threshold_step_mv = [format %.3g [expr {$threshold_step * 1e3}]]"
puts "access_rise_ns = [format %.4g [dict get $access access_rise_ns]]"
puts "access_fall_ns = [format %.4g [dict get $access access_fall_ns]]"

puts "1 ms holds: transistor figures from ngspice on the drawn slice, model figures from the model in Icarus"
puts "gmin_s = $gmin_s"
set measured 1
set errors {}
foreach {condition row hold stored bitline_high test_mode} $conditions {
    set start [dict get $levels row${row}_${hold}_start_v]
    set change_mv [dict get $levels row${row}_${hold}_change_mv]
    set model [dict get $model_holds $hold$test_mode]
    set prefix [expr {$stored ? "one" : "zero"}]
    # A droop of a 1, a rise of a 0
    set sign [expr {$stored ? -1.0 : 1.0}]
    set transistor_mv [expr {$sign * $change_mv}]
    set model_mv [expr {$sign * [dict get $model ${prefix}_change_mv]}]
    set current_fa [expr {$capacitance_ff * abs($change_mv)}]
    set gmin_fa [expr {$gmin_s * abs($start) * 1e15}]
    set kind [expr {$stored ? "droop" : "rise"}]
    puts "transistor_${condition}_${kind}_mv = [format %.4g $transistor_mv]"
    puts "model_${condition}_${kind}_mv = [format %.4g $model_mv]"
    puts "transistor_${condition}_current_fa = [format %.4g $current_fa]"
    puts "transistor_${condition}_gmin_fa = [format %.3g $gmin_fa]"
    if {$current_fa < 10 * $gmin_fa} {
        puts "$condition: the transistors' rate is within ten times the gmin current, not a measurement"
        if {$condition eq "one_opposite"} {
            set measured 0
        }
        continue
    }
    if {[string match *opposite $condition]} {
        if {[catch {error_pct $model_mv $transistor_mv} agreement]} {
            puts "$condition: $agreement, no agreement figure"
            if {$condition eq "one_opposite"} {
                set measured 0
            }
            continue
        }
        dict set errors $condition $agreement
        puts "model_${condition}_error_pct = [format %.3g $agreement]"
    }
}

puts "droop_error_pct is the model's 1 ms droop of a stored 1, WBL opposite, against the transistors'"
if {$measured} {
    puts "droop_error_pct = [format %.3g [dict get $errors one_opposite]]"
}
if {[dict exists $errors zero_opposite]} {
    puts "rise_error_pct = [format %.3g [dict get $errors zero_opposite]]"
}
puts "retention_ms is the model's longest hold at this corner, every cell written, WBL opposite, both data values"
puts "retention_ms = [format %.1f [dict get $retention retention_ms]]"
puts "retention_trials = [format %.0f [dict get $retention retention_trials]]"
foreach line [split $retention_output \n] {
    if {[string match "retention reaches*" $line]} {
        puts "model: $line"
    }
}

# TRACES
# SN against time over the 1 ms hold, a stored 1 with WBL at 0 V and a stored 0 with WBL at VDD,
# gate at VNEG: the transistors on the drawn slice, the model in Icarus. Two columns a file,
# time in ms and SN in V, for the datasheet's plots.
set traces [dict create]
foreach sample $transistor_trace one [dict get $model_traces a0] zero [dict get $model_traces b0] {
    lassign $sample time_ms transistor_one transistor_zero
    dict append traces sn_one_transistor [format "%.3f %.6f\n" $time_ms $transistor_one]
    dict append traces sn_one_model [format "%.3f %.6f\n" $time_ms [lindex $one 1]]
    dict append traces sn_zero_transistor [format "%.3f %.6f\n" $time_ms $transistor_zero]
    dict append traces sn_zero_model [format "%.3f %.6f\n" $time_ms [lindex $zero 2]]
}
dict for {name text} $traces {
    set handle [open [file join $run_dir $name.dat] w]
    puts -nonewline $handle $text
    close $handle
}

if {!$measured} {
    fail "the transistors' droop of a stored 1 gives no agreement figure"
}
