# DECK FIGURES

proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Every name must be printed exactly once as `name = number`.
proc parse_figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=(.*)$} $line -> name rest]} {
            dict lappend found $name [string trim $rest]
        }
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name line"
        }
        set printed [dict get $found $name]
        if {[llength $printed] != 1} {
            error "$name printed [llength $printed] times"
        }
        set value [lindex $printed 0]
        if {![is_number $value]} {
            error "$name unreadable: '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}
