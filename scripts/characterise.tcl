#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set deck_dir [file join $root bench characterise]
set run_dir [file join $root build characterise]
set output [file join $root doc characterisation.rst]

# RUNS
# deck corner temperature vdd vddh vneg

set runs {
    capacitance tt 27 1.8  3.3  -0.2
    write_read  tt 27 1.8  3.3  -0.2
    write_read  ss 0  1.71 3.13 -0.2
    write_read  ss 70 1.71 3.13 -0.2
    write_read  fs 0  1.71 3.47 -0.2
    write_read  fs 0  1.89 3.47 -0.4
    write_read  ff 70 1.89 3.47 -0.4
    write_read  sf 70 1.89 3.13 -0.4
    leakage     tt 27 1.8  3.3  -0.2
    leakage     sf 27 1.89 3.13 -0.2
    leakage     ff 27 1.89 3.47 -0.2
    hold        tt 27 1.8  3.3  -0.2
    hold        sf 70 1.89 3.13 -0.2
    hold        ff 70 1.89 3.47 -0.2
}

set figures {
    capacitance {c_sn_0v_ff c_sn_1v6_ff c_sn_1v6_read_ff}
    write_read  {sn1_write_v sn1_read_v mr_vth_v read_overdrive_v read_current_ua
                 rbl1_drop_mv rbl1_300mv_ps rbl0_drop_mv sn0_write_v sn0_low_v
                 write_time_ns wbl_rise_ns wbl_fall_ns}
    leakage     {mw_vgs0_27c_fa mw_vgs2_27c_fa mw_vgs4_27c_fa mw_test_27c_fa
                 sn_vgs0_27c_fa sn_vgs2_27c_fa sn_vgs4_27c_fa sn_test_27c_fa
                 mw_vgs0_70c_fa mw_vgs2_70c_fa mw_vgs4_70c_fa mw_test_70c_fa
                 sn_vgs0_70c_fa sn_vgs2_70c_fa sn_vgs4_70c_fa sn_test_70c_fa}
    hold        {sn1_start_v sn1_droop_mv sn0_start_v sn0_rise_mv gmin_sn1_fa}
}

# PARSING

source [file join [file dirname [info script]] figures.tcl]

proc self_test {} {
    global root
    set handle [open [file join $root tests cases known_answer_garbled.log]]
    set garbled [read $handle]
    close $handle

    set failures {}
    if {[catch {parse_figures $garbled {sn_start_v}} values]
            || [dict get $values sn_start_v] != 1.60355} {
        lappend failures "a good figure was not read"
    }
    if {![catch {parse_figures $garbled {droop_mv}}]} {
        lappend failures "an empty figure was accepted"
    }
    if {![catch {parse_figures $garbled {sn_end_v}}]} {
        lappend failures "a missing figure was accepted"
    }
    if {![catch {parse_figures "$garbled\nsn_start_v = 1.7\n" {sn_start_v}}]} {
        lappend failures "a doubled figure was accepted"
    }
    return $failures
}

# SIMULATION

proc simulate {deck corner celsius vdd vddh vneg} {
    global root pdk_root deck_dir run_dir

    set handle [open [file join $deck_dir $deck.sp]]
    set text [read $handle]
    close $handle
    set text [string map [list {$PDK_ROOT} $pdk_root {$ROOT} $root {$CORNER} $corner \
        {$TEMP} $celsius {$VDDH} $vddh {$VDD} $vdd {$VNEG} $vneg] $text]

    set name "${deck}_${corner}_${celsius}c_[string map {. p - m} $vdd]v"
    set deck_path [file join $run_dir $name.sp]
    set log_path [file join $run_dir $name.log]
    set handle [open $deck_path w]
    puts -nonewline $handle $text
    close $handle

    if {[catch {exec sh -c "cd '$run_dir' && timeout 300 ngspice -b '$deck_path' > '$log_path' 2>&1"}]} {
        error "ngspice failed, see $log_path"
    }
    set handle [open $log_path]
    set log [read $handle]
    close $handle
    return $log
}

# TABLES

proc format_value {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    } elseif {abs($value) >= 10} {
        return [format %.1f $value]
    } elseif {abs($value) >= 0.1} {
        return [format %.3f $value]
    }
    return [format %.3g $value]
}

proc simple_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc run_label {run} {
    lassign $run deck corner celsius vdd vddh vneg
    return [list $deck.sp $corner "$celsius C" $vdd $vddh $vneg]
}

# MAIN

set self_failures [self_test]
if {[llength $self_failures] > 0} {
    foreach failure $self_failures {
        puts "FAIL parser self-test: $failure"
    }
    exit 1
}

file mkdir $run_dir
set handle [open [file join $run_dir .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck"
close $handle

set results {}
set failed 0
foreach {deck corner celsius vdd vddh vneg} $runs {
    set run [list $deck $corner $celsius $vdd $vddh $vneg]
    set started [clock milliseconds]
    if {[catch {parse_figures [simulate {*}$run] [dict get $figures $deck]} values]} {
        puts "FAIL $deck $corner $celsius C: $values"
        incr failed
        continue
    }
    puts [format "ok   %-12s %-3s %3s C  %.1f s" $deck $corner $celsius \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    lappend results [list $run $values]
}
if {$failed > 0} {
    puts "characterise: $failed runs failed, $output left as it was"
    exit 1
}

proc rows_of {deck columns} {
    global results
    set rows {}
    foreach result $results {
        lassign $result run values
        if {[lindex $run 0] ne $deck} {
            continue
        }
        set row [run_label $run]
        foreach column $columns {
            if {[llength $column] > 1} {
                lappend row [format_value [apply [lindex $column 1] $run $values]]
            } else {
                lappend row [format_value [dict get $values $column]]
            }
        }
        lappend rows $row
    }
    return $rows
}

set run_header {Deck Corner Temp VDD VDDH VNEG}
set text {}

lappend text "Gain cell characterisation" [string repeat = 26] ""
lappend text "This file is generated by scripts/characterise.tcl (\`\`make characterise\`\`) from the\
    decks under bench/characterise/, run in ngspice on the kit's combined model library.\
    Edit the decks or the script, never this file. Every row names its run: deck, process corner,\
    temperature and supplies in volts. The figures are schematic transistors of\
    build/gain_cell.spice and build/wbl_driver.spice. This run is not part of CI." ""

lappend text "Storage-node capacitance" [string repeat - 24] ""
lappend text "Small-signal C_SN at 1 MHz: an AC current into SN, with SN biased through 1 Tohm, and\
    C_SN = Im(1/V_SN)/omega. The idle columns hold WWL and the p-well at VNEG, WBL at 0 V and RWL\
    and RBL at VDD. The read column has RWL at 0 V, so MR's channel is on." ""
lappend text [simple_table [concat $run_header {"C_SN 0 V (fF)" "C_SN 1.6 V (fF)" "C_SN 1.6 V read (fF)"}] \
    [rows_of capacitance {c_sn_0v_ff c_sn_1v6_ff c_sn_1v6_read_ff}]] ""

lappend text "Write and read" [string repeat - 14] ""
lappend text "One cell on a column of 16, written through wbl_driver with 15 fF of wire, and read onto\
    about 30 fF of RBL. WWL swings VNEG to VDDH with 0.3 ns edges and RWL VDD to 0 with 0.2 ns\
    edges, both from ideal sources. The write time runs from WWL at half swing to SN at 90 % of\
    VDD. SN(1) read is the lowest SN in the 1.2 ns after RWL falls, and the overdrive is that\
    less MR's threshold (the model's vth at the read). RBL drops are taken 1.2 ns after RWL at\
    half swing. SN(0) low is the lowest SN after the write of a 0, through its read. The MR\
    oxide holds 1.95 V, so SN(0) must stay above VDD - 1.95 V (-0.06 V at 1.89 V)." ""
set write_columns {sn1_write_v sn1_read_v read_overdrive_v read_current_ua rbl1_drop_mv rbl1_300mv_ps
    rbl0_drop_mv sn0_write_v sn0_low_v}
lappend write_columns [list sn0_limit {{run values} {expr {[lindex $run 3] - 1.95}}}]
lappend text [simple_table [concat $run_header {"SN(1) (V)" "SN(1) read (V)" "Overdrive (V)"
    "I read (uA)" "RBL 1 drop (mV)" "RBL 300 mV (ps)" "RBL 0 drop (mV)" "SN(0) (V)"
    "SN(0) low (V)" "SN(0) limit (V)"}] [rows_of write_read $write_columns]] ""
lappend text [simple_table [concat $run_header {"MR vth (V)" "Write (ns)" "WBL rise (ns)" "WBL fall (ns)"}] \
    [rows_of write_read {mr_vth_v write_time_ns wbl_rise_ns wbl_fall_ns}]] ""

lappend text "Write transistor leakage" [string repeat - 24] ""
lappend text "DC operating points with SN held at 1.6 V and WBL at 0 V, gmin 1e-19 S. Gate and p-well\
    sit at the VGS value, as in a hold with WBL at 0 V. The test-mode column has the gate at 0 V\
    and the p-well at -0.2 V. MW is the channel current of the write transistor, SN the whole\
    current out of the storage node (channel, junction and gate). The deck runs at 27 C and\
    70 C in turn, and sets its own gate and p-well voltages in place of VDDH and VNEG.\
    Currents are in fA." ""
foreach celsius {27 70} {
    set columns {}
    foreach figure {mw_vgs0 sn_vgs0 mw_vgs2 sn_vgs2 mw_vgs4 sn_vgs4 mw_test sn_test} {
        lappend columns ${figure}_${celsius}c_fa
    }
    set rows {}
    foreach row [rows_of leakage $columns] {
        lset row 2 "$celsius C"
        lset row 4 n/a
        lset row 5 n/a
        lappend rows $row
    }
    lappend text [simple_table [concat $run_header {"MW 0 V" "SN 0 V" "MW -0.2 V" "SN -0.2 V"
        "MW -0.4 V" "SN -0.4 V" "MW test" "SN test"}] $rows] ""
}

lappend text "Hold" [string repeat - 4] ""
lappend text "A 1 and a 0 written through a 0.3 ns WWL pulse, then held 1 ms with WWL and the p-well at\
    VNEG, each write bitline at the opposite value and the read port idle at VDD. gmin is\
    1e-16 S, and gmin times SN(1) is printed beside the droop it must stay far below." ""
lappend text [simple_table [concat $run_header {"SN(1) start (V)" "SN(1) droop (mV)" "SN(0) start (V)"
    "SN(0) rise (mV)" "gmin x SN(1) (fA)"}] \
    [rows_of hold {sn1_start_v sn1_droop_mv sn0_start_v sn0_rise_mv gmin_sn1_fa}]] ""

set handle [open $output w]
puts -nonewline $handle [join $text \n]
close $handle
puts "characterise: [llength $results] runs, written to $output"
