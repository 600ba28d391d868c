#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cases [file join $root tests cases]
set run_dir [file join $root build known_answer]

# Droop of a stored 1 in 1 ms with MW's gate at -1 V. The real leakage is
# femtoamperes, so a droop near 1 mV means gmin or a device is wrong.
set droop_limit_mv 1.0

# PARSING

proc parse_droop {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*droop_mv\s*=(.*)$} $line -> rest]} {
            lappend values [string trim $rest]
        }
    }
    if {[llength $values] == 0} {
        error "no droop_mv line"
    }
    if {[llength $values] > 1} {
        error "droop_mv printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "droop_mv unreadable: '$value'"
    }
    return [expr {double($value)}]
}

proc parse_figure {text name} {
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)\\s*$" $line -> value]
                && [string is double -strict $value]} {
            return $value
        }
    }
    return "?"
}

# A rise of SN is as wrong as a fall, so the limit holds both ways.
proc droop_passes {droop_mv} {
    global droop_limit_mv
    return [expr {abs($droop_mv) < $droop_limit_mv}]
}

# PARSER SELF-TEST

proc self_test {} {
    global cases
    set handle [open [file join $cases known_answer_garbled.log]]
    set garbled [read $handle]
    close $handle

    set missing [regsub -all -line {^droop_mv.*$} $garbled ""]
    set good [regsub -line {^droop_mv.*$} $garbled "droop_mv = 0.012"]
    set doubled "$good\ndroop_mv = 0.013\n"
    set high [regsub -line {^droop_mv.*$} $garbled "droop_mv = 2.5"]
    set rising [regsub -line {^droop_mv.*$} $garbled "droop_mv = -2.5"]

    set failures {}
    foreach {label text} [list garbled $garbled missing $missing doubled $doubled] {
        if {![catch {parse_droop $text}]} {
            lappend failures "$label output was accepted"
        }
    }
    if {[catch {parse_droop $good} value] || $value != 0.012 || ![droop_passes $value]} {
        lappend failures "a droop of 0.012 mV was not read and passed"
    }
    foreach {label text} [list "2.5 mV" $high "-2.5 mV" $rising] {
        if {[catch {parse_droop $text} value] || [droop_passes $value]} {
            lappend failures "a droop of $label was not read and failed"
        }
    }
    return $failures
}

# HOLD CASE

proc run_hold {} {
    global root pdk_root cases run_dir

    set netlist [file join $root build gain_cell.spice]
    if {![file exists $netlist]} {
        error "$netlist missing, run make netlists"
    }
    file mkdir $run_dir

    # The kit's models parse only in ngspice's HSPICE mode.
    set handle [open [file join $run_dir .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck"
    close $handle

    set handle [open [file join $cases gain_cell_hold.sp]]
    set deck [read $handle]
    close $handle
    set deck [string map [list {$PDK_ROOT} $pdk_root {$ROOT} $root] $deck]
    set deck_path [file join $run_dir gain_cell_hold.sp]
    set log_path [file join $run_dir gain_cell_hold.log]
    set handle [open $deck_path w]
    puts -nonewline $handle $deck
    close $handle

    set status 0
    if {[catch {exec sh -c "cd '$run_dir' && timeout 600 ngspice -b '$deck_path' > '$log_path' 2>&1"} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    set log ""
    if {[file exists $log_path]} {
        set handle [open $log_path]
        set log [read $handle]
        close $handle
    }
    if {$status != 0} {
        error "ngspice exited with $status, see $log_path"
    }
    set droop [parse_droop $log]
    return [list $droop [parse_figure $log gmin_sn_fa] [parse_figure $log sn_start_v]]
}

# MAIN

set passed 0
set failed 0

set self_failures [self_test]
foreach failure $self_failures {
    puts "FAIL parser self-test: $failure"
}
if {[llength $self_failures] == 0} {
    puts "ok   parser self-test: garbled, missing and doubled lines rejected, limit held both ways"
}

if {[catch {run_hold} result]} {
    puts "FAIL gain_cell_hold: $result"
    incr failed
} else {
    lassign $result droop gmin_fa sn_start
    set line "droop $droop mV from SN $sn_start V in 1 ms, gmin current $gmin_fa fA"
    if {[llength $self_failures] > 0} {
        puts "FAIL gain_cell_hold: $line, not trusted while the parser self-test fails"
        incr failed
    } elseif {[droop_passes $droop]} {
        puts "PASS gain_cell_hold: $line"
        incr passed
    } else {
        puts "FAIL gain_cell_hold: $line, limit $droop_limit_mv mV"
        incr failed
    }
}

puts "known_answer: $passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
