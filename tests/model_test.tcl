set test_name model
source [file join [file dirname [info script]] check.tcl]
source [file join $root scripts model_fit.tcl]

proc slurp {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# LEAKAGE FIT
# Points made by the law itself from known parameters, at the deck's levels, must give those
# parameters back. A current off by 2 or a condition with its WBL swapped moves them far.
proc synthetic {law vdd vneg {swap 0}} {
    set text ""
    foreach level {-0.1 -0.05 0 0.05 0.1 0.15 0.2 0.3 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8} {
        foreach condition {hold_low hold_high test_low test_high} {
            set named $condition
            if {$swap} {
                set named [string map {low high high low} $condition]
            }
            lassign [condition_bias $named $vdd $vneg] gate bitline
            append text "leakage $condition $level [leakage_current $law $level $bitline $gate $vneg]\n"
        }
    }
    return $text
}

set typical [dict create current 4.0e-13 slope 0.137 body 0.40 early 0.39 junction 6.8e-17 \
    thermal [thermal_voltage 27]]
set fast [dict create current 1.2e-11 slope 0.157 body 0.38 early 0.43 junction 1.6e-14 \
    thermal [thermal_voltage 70]]
foreach {name law celsius vdd} [list typical $typical 27 1.8 fast $fast 70 1.89] {
    set broken [catch {fit_leakage [parse_leakage [synthetic $law $vdd -0.2]] $celsius $vdd -0.2} fit]
    check "$name fit runs" {!$broken}
    if {$broken} {
        puts "FAIL $test_name: $fit"
        continue
    }
    foreach key {current slope body early junction} {
        check "$name fit gives $key back within 1 %" {[near [dict get $fit $key] [dict get $law $key] 0.01]}
    }
    check "$name fit residual below 0.1 %" {[dict get $fit residual_pct] < 0.1}
}

set doubled [dict replace $typical current 8.0e-13]
set broken [catch {fit_leakage [parse_leakage [synthetic $doubled 1.8 -0.2]] 27 1.8 -0.2} fit]
check "a doubled channel current is fitted as doubled" {!$broken && [near [dict get $fit current] 8.0e-13 0.01]}
set broken [catch {fit_leakage [parse_leakage [synthetic $typical 1.8 -0.2 1]] 27 1.8 -0.2} fit]
check "WBL swapped in every condition does not give the law back" {$broken
    || ![near [dict get $fit current] 4.0e-13 0.5] || ![near [dict get $fit body] 0.40 0.5]}

# LEAKAGE PARSING
set garbled [slurp [file join $cases model_leakage_garbled.log]]
check "a garbled leakage line fails" {[catch {parse_leakage $garbled 1}]}
check "a missing leakage condition fails" {[catch {parse_leakage [regsub -all -line {^leakage test_high.*$} $garbled ""] 1}]}
check "a condition with too few points fails" {[catch {parse_leakage [regsub -line {nan} $garbled 1e-13]}]}
check "the repaired log parses" {![catch {parse_leakage [regsub -line {nan} $garbled 1e-13] 1}]}
check "too few channel points fail the fit" {[catch {fit_leakage [parse_leakage [regsub -line {nan} $garbled 1e-13] 1] 27 1.8 -0.2}]}

# FIGURES AND RECORDS
set read_log [slurp [file join $cases model_read_garbled.log]]
check "a figure is read" {![catch {parse_figures $read_log access_fall_ns} values] && [dict get $values access_fall_ns] == 2.7862}
check "an empty figure fails" {[catch {parse_figures $read_log access_rise_ns}]}
check "a missing figure fails" {[catch {parse_figures $read_log t_access_ns}]}
check "a doubled figure fails" {[catch {parse_figures "$read_log\naccess_fall_ns = 2.8\n" access_fall_ns}]}
check "a short read line fails" {[catch {parse_records $read_log read 4}]}
check "read lines of the right shape parse" {[llength [parse_records [regsub -line {^read 1 .*$} $read_log ""] read 4]] == 2}
check "no read lines fail" {[catch {parse_records "access_fall_ns = 2\n" read 4}]}

# THRESHOLDS
set levels {0.6 0.7 0.8 0.9 1.0}
set margins [lmap level $levels {expr {2.0 * ($level - 0.83)}}]
check "margin crossing at 0.83 V" {[near [sense_threshold $levels $margins] 0.83 1e-9]}
check "margin crossing in either order" {[near [sense_threshold [lreverse $levels] [lreverse $margins]] 0.83 1e-9]}
check "no crossing fails" {[catch {sense_threshold $levels [lmap margin $margins {expr {$margin + 1}}]}]}
check "a falling margin fails" {[catch {sense_threshold $levels [lmap margin $margins {expr {-$margin}}]}]}
check "a missing margin fails" {[catch {sense_threshold $levels [lrange $margins 1 end]}]}
check "flip between 0.95 and 1.0 V" {[flip_bracket {0.9 0.95 1.0 1.05} {0 0 1 1}] eq {0.95 1.0}}
check "flip in either order" {[flip_bracket {1.05 0.95 1.0 0.9} {1 0 1 0}] eq {0.95 1.0}}
check "a 0 above a 1 fails" {[catch {flip_bracket {0.9 0.95 1.0 1.05} {0 1 0 1}}]}
check "no 1 fails" {[catch {flip_bracket {0.9 0.95} {0 0}}]}
check "a bit of 2 fails" {[catch {flip_bracket {0.9 0.95} {0 2}}]}

# AGREEMENT
check "12 % over" {[near [error_pct 56.0 50.0] 12.0 1e-9]}
check "12 % under" {[near [error_pct 44.0 50.0] 12.0 1e-9]}
check "a transistor rise in place of a droop fails" {[catch {error_pct 50.0 -50.0}]}

# MODEL
# Both known answers reach the 0.9 V threshold after 1000 ms (the cases' comments), so the
# search to 0.5 ms gives 999.5 ms. A weak cell four times as leaky fails in 250 ms.
proc model_run {bench parameters arguments} {
    global root out
    set program [file join $out $bench.vvp]
    set source [file join $root bench model $bench.sv]
    if {![file exists $source]} {
        set source [file join $root tests cases $bench.sv]
    }
    if {[catch {exec iverilog -g2012 -I [file join $root bench model] -o $program \
            [file join $root model phegainram.sv] $source 2>@1} message]} {
        return [list 1 $message]
    }
    set status [catch {exec vvp -n $program +phegainram_parameters=$parameters {*}$arguments 2>@1} output]
    return [list $status $output]
}

set search {+vdd=1.8 +vddh=3.3 +vneg=-0.2 +reference_step=0.33 +limit_ms=10000 +resolution_ms=0.5}
foreach case {junction channel} {
    lassign [model_run retention [file join $cases model_$case.parameters] $search] status output
    check "model retention runs, $case leakage" {!$status}
    check "model retention 999.5 ms, $case leakage" {!$status
        && ![catch {parse_figures $output retention_ms} values] && [dict get $values retention_ms] == 999.5}
}
# A 0 whose rate falls steeply as it rises, from its idle edge 5 ns before the hold
proc stiff_rise_v {seconds} {
    set rate [expr {1e-9 / 20e-15 * pow(10, -0.2 / 0.2) * log(10) / 0.2}]
    return [expr {0.2 * log10(1 + $seconds * $rate)}]
}
lassign [model_run hold [file join $cases model_stiff.parameters] \
    {+vdd=1.8 +vddh=3.3 +vneg=-0.2 +reference_step=0.33 +bitline_high=1 +test_mode=0}] status output
set expected [expr {([stiff_rise_v 1.000005e-3] - [stiff_rise_v 5e-9]) * 1e3}]
check "a 0 against WBL at VDD rises as its law, within 0.5 %" {!$status
    && ![catch {parse_figures $output zero_change_mv} values]
    && [near [dict get $values zero_change_mv] $expected 0.005]}
lassign [model_run model_weak [file join $cases model_channel.parameters] {}] status output
check "weak cell, unknowns and WBL dependence" {!$status && [regexp -line {^weak_errors = 0$} $output]}
foreach case {garbled missing} {
    lassign [model_run retention [file join $cases model_$case.parameters] $search] status output
    check "a $case parameter file stops the model" {$status && [string match "*phegainram:*" $output]}
}
lassign [model_run retention [file join $cases model_absent.parameters] $search] status output
check "an absent parameter file stops the model" {$status && [string match "*cannot open*" $output]}

finish
