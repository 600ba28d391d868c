# PARSING

source [file join [file dirname [info script]] figures.tcl]

# Lines `TAG field ...` with `count` numeric fields each, in order. A tag line of any other
# shape is an error, and so is a text without one.
proc parse_records {text tag count} {
    set records {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} continue
        set fields [lrange $words 1 end]
        if {[llength $fields] != $count} {
            error "$tag line with [llength $fields] fields, not $count: '$line'"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$tag line unreadable: '$line'"
            }
        }
        lappend records [lmap field $fields {expr {double($field)}}]
    }
    if {![llength $records]} {
        error "no $tag lines"
    }
    return $records
}

# Leakage lines `leakage CONDITION SN_V CURRENT_A`, as a dict from condition to {sn current}
# pairs. Each of the four conditions needs at least `least` points.
proc parse_leakage {text {least 8}} {
    set conditions {hold_low hold_high test_low test_high}
    set points [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "leakage"} continue
        lassign $words tag condition level current
        if {[llength $words] != 4 || $condition ni $conditions
                || ![is_number $level] || ![is_number $current]} {
            error "leakage line unreadable: '$line'"
        }
        dict lappend points $condition [list [expr {double($level)}] [expr {double($current)}]]
    }
    foreach condition $conditions {
        if {![dict exists $points $condition] || [llength [dict get $points $condition]] < $least} {
            error "fewer than $least leakage points for $condition"
        }
    }
    return $points
}

# LEAKAGE LAW
# The law of model/phegainram.sv, in the same symbols, with SN, WBL, gate and VNEG in volts
# and currents in amperes: the current out of SN.
#   I_channel  = I_0 * 10^((V_G - V_S - k_B * (V_S - VNEG)) / S)
#                    * (1 - exp(-V_DS / U_T)) * (1 + V_DS / V_A)
#   I_junction = I_J * (1 - exp(-(V_SN - VNEG) / U_T))

proc thermal_voltage {celsius} {
    return [expr {8.617333e-5 * ($celsius + 273.15)}]
}

proc channel_current {law gate source drain_source vneg} {
    dict with law {
        return [expr {$current * 10.0 ** (($gate - $source - $body * ($source - $vneg)) / $slope)
            * (1.0 - exp(-$drain_source / $thermal)) * (1.0 + $drain_source / $early)}]
    }
}

proc junction_current {law sn vneg} {
    dict with law {
        return [expr {$junction * (1.0 - exp(-($sn - $vneg) / $thermal))}]
    }
}

proc leakage_current {law sn bitline gate vneg} {
    set channel [channel_current $law $gate [expr {min($sn, $bitline)}] [expr {abs($sn - $bitline)}] $vneg]
    return [expr {($sn > $bitline ? $channel : -$channel) + [junction_current $law $sn $vneg]}]
}

# Gate and WBL of each hold condition
proc condition_bias {condition vdd vneg} {
    switch -- $condition {
        hold_low  { return [list $vneg 0.0] }
        hold_high { return [list $vneg $vdd] }
        test_low  { return [list 0.0 0.0] }
        test_high { return [list 0.0 $vdd] }
    }
    error "unknown condition $condition"
}

# FIT
# From DC operating points of the cell with SN held at each level. I_J comes from WBL high and
# SN at or above half VDD, where the channel's source is SN itself and passes nothing. The
# channel points are those where the channel carries at least ten times I_J, at least 40 mV
# from drain to source. For a trial V_A the log of the law is linear in ln I_0, 1/S and k_B/S,
# which a least-squares solve gives; V_A is then searched for the least squared error.

proc solve3 {matrix vector} {
    lassign $matrix row0 row1 row2
    set determinant [determinant3 $row0 $row1 $row2]
    if {abs($determinant) < 1e-30} {
        error "singular fit: the points do not separate slope, body and current"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set rows {}
        foreach row [list $row0 $row1 $row2] value $vector {
            lappend rows [lreplace $row $column $column $value]
        }
        lappend result [expr {[determinant3 {*}$rows] / $determinant}]
    }
    return $result
}

proc determinant3 {a b c} {
    lassign $a a0 a1 a2
    lassign $b b0 b1 b2
    lassign $c c0 c1 c2
    return [expr {$a0 * ($b1 * $c2 - $b2 * $c1) - $a1 * ($b0 * $c2 - $b2 * $c0)
        + $a2 * ($b0 * $c1 - $b1 * $c0)}]
}

# Least squares for one V_A: returns {squared_error ln_i0 p q} with p = 1/S, q = k_B/S in 1/V
proc fit_linear {samples thermal early} {
    set ln10 [expr {log(10.0)}]
    set normal {{0 0 0} {0 0 0} {0 0 0}}
    set right {0 0 0}
    set rows {}
    foreach sample $samples {
        lassign $sample gate source drain_source vneg channel
        set y [expr {log($channel) - log(1.0 - exp(-$drain_source / $thermal))
            - log(1.0 + $drain_source / $early)}]
        set row [list 1.0 [expr {$ln10 * ($gate - $source)}] [expr {-$ln10 * ($source - $vneg)}]]
        lappend rows [list $row $y]
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set solution [solve3 $normal $right]
    set error 0.0
    foreach entry $rows {
        lassign $entry row y
        set model 0.0
        foreach x $row coefficient $solution {
            set model [expr {$model + $x * $coefficient}]
        }
        set error [expr {$error + ($y - $model) ** 2}]
    }
    return [list $error {*}$solution]
}

proc fit_leakage {points celsius vdd vneg} {
    set thermal [thermal_voltage $celsius]

    # JUNCTION
    set floors {}
    foreach pair [dict get $points hold_high] {
        lassign $pair sn current
        if {$sn >= 0.5 * $vdd} {
            lappend floors [expr {$current / (1.0 - exp(-($sn - $vneg) / $thermal))}]
        }
    }
    if {[llength $floors] < 2} {
        error "fewer than two hold_high points at or above half VDD for the junction current"
    }
    set floors [lsort -real $floors]
    set junction [lindex $floors [expr {[llength $floors] / 2}]]
    if {$junction <= 0} {
        error "junction current not positive: $junction A"
    }

    # CHANNEL
    set samples {}
    dict for {condition pairs} $points {
        lassign [condition_bias $condition $vdd $vneg] gate bitline
        foreach pair $pairs {
            lassign $pair sn current
            set floor [expr {$junction * (1.0 - exp(-($sn - $vneg) / $thermal))}]
            set channel [expr {($sn > $bitline ? 1.0 : -1.0) * ($current - $floor)}]
            set drain_source [expr {abs($sn - $bitline)}]
            if {$drain_source >= 0.04 && $channel >= 10.0 * $junction} {
                lappend samples [list $gate [expr {min($sn, $bitline)}] $drain_source $vneg $channel]
            }
        }
    }
    if {[llength $samples] < 6} {
        error "only [llength $samples] channel points"
    }

    # EARLY VOLTAGE
    # Golden-section search on ln V_A from 0.05 to 50 V
    set low [expr {log(0.05)}]
    set high [expr {log(50.0)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set error_a [lindex [fit_linear $samples $thermal [expr {exp($a)}]] 0]
    set error_b [lindex [fit_linear $samples $thermal [expr {exp($b)}]] 0]
    while {$high - $low > 1e-4} {
        if {$error_a < $error_b} {
            set high $b
            set b $a
            set error_b $error_a
            set a [expr {$high - $ratio * ($high - $low)}]
            set error_a [lindex [fit_linear $samples $thermal [expr {exp($a)}]] 0]
        } else {
            set low $a
            set a $b
            set error_a $error_b
            set b [expr {$low + $ratio * ($high - $low)}]
            set error_b [lindex [fit_linear $samples $thermal [expr {exp($b)}]] 0]
        }
    }
    set early [expr {exp(($low + $high) / 2.0)}]
    lassign [fit_linear $samples $thermal $early] error ln_current p q
    if {$p <= 0} {
        error "fitted subthreshold slope not positive"
    }
    set law [dict create current [expr {exp($ln_current)}] slope [expr {1.0 / $p}] \
        body [expr {$q / $p}] early $early junction $junction thermal $thermal]

    # RESIDUAL
    # Largest error of the law against the channel points, in percent of the point's current
    set worst 0.0
    foreach sample $samples {
        lassign $sample gate source drain_source vneg_point channel
        set predicted [channel_current $law $gate $source $drain_source $vneg]
        set worst [expr {max($worst, abs($predicted / $channel - 1.0) * 100.0)}]
    }
    dict set law points [llength $samples]
    dict set law residual_pct $worst
    return $law
}

# SENSE THRESHOLD
# SN level at which the margin of RBL below the reference crosses zero, from reads at several
# levels, by linear interpolation between the two levels around the crossing. The margin must
# rise with SN and cross exactly once. The latch itself flips where DOUT does, which
# flip_bracket finds.
proc sense_threshold {levels margins} {
    if {[llength $levels] != [llength $margins] || [llength $levels] < 2} {
        error "threshold needs at least two levels, each with a margin"
    }
    set pairs [lsort -real -index 0 [lmap level $levels margin $margins {list $level $margin}]]
    set crossings {}
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs [expr {$i - 1}]] level_low margin_low
        lassign [lindex $pairs $i] level_high margin_high
        if {$level_high == $level_low} {
            error "two reads at one level, $level_low V"
        }
        if {$margin_low < 0 && $margin_high >= 0} {
            lappend crossings [expr {$level_low + (0.0 - $margin_low) * ($level_high - $level_low)
                / ($margin_high - $margin_low)}]
        } elseif {$margin_low >= 0 && $margin_high < 0} {
            error "margin falls as SN rises between $level_low and $level_high V"
        }
    }
    if {[llength $crossings] != 1} {
        error "margin crosses zero [llength $crossings] times over the levels read"
    }
    return [lindex $crossings 0]
}

# The highest level read as 0 and the lowest read as 1. Every 0 must lie below every 1.
proc flip_bracket {levels bits} {
    if {[llength $levels] != [llength $bits]} {
        error "each level needs one bit"
    }
    set zeros {}
    set ones {}
    foreach level $levels bit $bits {
        if {$bit == 0} {
            lappend zeros $level
        } elseif {$bit == 1} {
            lappend ones $level
        } else {
            error "bit '$bit' is neither 0 nor 1"
        }
    }
    if {![llength $zeros] || ![llength $ones]} {
        error "no flip: [llength $zeros] levels read 0 and [llength $ones] read 1"
    }
    set low [tcl::mathfunc::max {*}$zeros]
    set high [tcl::mathfunc::min {*}$ones]
    if {$low >= $high} {
        error "a level of $low V read 0 above one of $high V that read 1"
    }
    return [list $low $high]
}

# AGREEMENT
proc error_pct {model transistor} {
    if {$transistor <= 0} {
        error "transistor figure $transistor is not a droop"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}
