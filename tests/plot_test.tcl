# Known answers of scripts/plot.tcl: data files, ticks, ranges and the pixel mapping.
set test_name plot
source [file join [file dirname [info script]] check.tcl]
source [file join $root scripts plot.tcl]

proc fails {script} {
  return [catch {uplevel 1 $script}]
}

# DATA
set points [read_columns [file join $cases plot_curve.dat]]
check "four points, comment and blank line skipped" {[llength $points] == 8}
check "second point read" {[lindex $points 2] == 1e-9 && [lindex $points 3] == 1.7}
check "garbled line refused" {[fails {read_columns [file join $cases plot_garbled.dat]}]}
check "missing file refused" {[fails {read_columns [file join $cases plot_none.dat]}]}
set kept [prepare $points 1e9 1000 {0.5 2.5}]
check "x range keeps the two points inside, scaled" {$kept eq {1.0 1700.0 2.0 1600.0}}
check "x range with one point inside refused" {[fails {prepare $points 1e9 1 {2.5 3.5}}]}
set markers [read_markers [file join $cases plot_markers.dat]]
check "marker read" {[lindex $markers 0] == 2.4e-9 && [lindex $markers 1] eq "SAE"}
check "curve file is no marker file" {[fails {read_markers [file join $cases plot_garbled.dat]}]}

# TICKS
check "step of 0.2 across 0 to 1" {abs([tick_step 0 1] - 0.2) < 1e-12}
check "step of 0.05 across 1.65 to 1.9" {abs([tick_step 1.65 1.9] - 0.05) < 1e-12}
check "step of 2 across -0.5 to 6" {abs([tick_step -0.5 6] - 2) < 1e-12}
check "ticks inside the span" {[ticks -0.5 6 2.0] eq {0.0 2.0 4.0 6.0}}
check "labels carry the step's decimals" {[tick_label 1.75 0.05] eq "1.75" && [tick_label 2.0 1.0] eq "2"}
check "no negative zero" {[tick_label -1e-17 0.05] eq "0.00"}
check "empty span refused" {[fails {tick_step 1 1}]}

# RANGES
proc near {values expected} {
  foreach value $values want $expected {
    if {$value eq "" || $want eq "" || abs($value - $want) > 1e-9} { return 0 }
  }
  return 1
}
check "range widened and rounded out to whole ticks" {[near [auto_range {1.68 1.86}] {1.65 1.9}]}
check "range the same in either order" {[auto_range {1.86 1.68}] eq [auto_range {1.68 1.86}]}
check "range across zero" {[near [auto_range {0.07 -0.05}] {-0.1 0.1}]}
check "flat data gets a span" {[near [auto_range {2 2}] {1.0 3.0}]}

# PIXELS
# Area from x 100 to 300 and y 20 to 220, data 0 to 10 across and 0 to 1 up
set area {100 20 300 220}
set span {0 10 0 1}
check "x maps left to right" {[pixel_x 0 $area $span] == 100 && [pixel_x 5 $area $span] == 200}
check "y maps bottom to top" {[pixel_y 0 $area $span] == 220 && [pixel_y 0.25 $area $span] == 170}
check "polyline of two points" {[polyline {0 0 10 1} $area $span] eq "polyline 100.00,220.00 300.00,20.00"}

# MVG
set options [dict create title "" xlabel "x" ylabel "y" note "" size 640x400 xrange {0 3} yrange {}]
set mvg [draw $options [list [list [prepare $points 1e9 1 {}] "solid"]] \
  [list [list [prepare $points 1e9 1 {}] "dashed"]] {2.4 SAE}]
check "one solid and one dashed curve" {[regexp -all {\npolyline } $mvg] == 2 && [regexp -all {stroke-dasharray 7 4} $mvg] == 2}
check "dashed curve takes the first colour" {[regexp -all {stroke "#1f77b4"} $mvg] == 4}
check "marker drawn with its label" {[regexp {text [0-9.]+,[0-9.]+ "SAE"} $mvg]}
set mvg [draw $options [list [list [prepare $points 1e9 1 {}] "solid"]] {} {5.0 late}]
check "marker outside the x range left out" {![regexp {"late"} $mvg]}
check "quotes escaped in labels" {[quoted {a "b"}] eq {"a \"b\""}}

finish
