# Line plots for the datasheet, drawn by ImageMagick from MVG primitives.
# Usage: tclsh scripts/plot.tcl OUTPUT.png -curve FILE LABEL ?-option value ...?

set palette {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #17becf #7f7f7f}
set font DejaVu-Sans

# DATA

# Two numbers a line. Blank lines and lines starting with # are skipped, anything else fails.
proc read_columns {file} {
  if {![file readable $file]} { error "no data file $file" }
  set handle [open $file]
  set text [read $handle]
  close $handle
  set points {}
  set number 0
  foreach line [split $text \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
        || ![string is double -strict [lindex $fields 1]]} {
      error "$file line $number: not two numbers: '$line'"
    }
    lappend points [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]
  }
  if {[llength $points] < 4} { error "$file: fewer than two points" }
  return $points
}

proc read_markers {file} {
  if {![file readable $file]} { error "no marker file $file" }
  set handle [open $file]
  set text [read $handle]
  close $handle
  set markers {}
  set number 0
  foreach line [split $text \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {![regexp {^(\S+)\s+(.+)$} $line -> position label] || ![string is double -strict $position]} {
      error "$file line $number: not a position and a label: '$line'"
    }
    lappend markers [expr {double($position)}] $label
  }
  if {![llength $markers]} { error "$file: no marker" }
  return $markers
}

# Scaled, and cut to the x range where one is given
proc prepare {points xscale yscale xrange} {
  set kept {}
  foreach {x y} $points {
    set x [expr {$x * $xscale}]
    set y [expr {$y * $yscale}]
    if {[llength $xrange] && ($x < [lindex $xrange 0] || $x > [lindex $xrange 1])} continue
    lappend kept $x $y
  }
  if {[llength $kept] < 4} { error "fewer than two points inside the x range" }
  return $kept
}

# AXES

# Tick step of 1, 2 or 5 times a power of ten, about five steps across the span
proc tick_step {low high} {
  set span [expr {$high - $low}]
  if {$span <= 0} { error "empty axis span $low to $high" }
  set rough [expr {$span / 5.0}]
  set power [expr {10.0 ** floor(log10($rough))}]
  foreach factor {1 2 5 10} {
    if {$factor * $power >= $rough * 0.99} { return [expr {$factor * $power}] }
  }
}

proc ticks {low high step} {
  set values {}
  set first [expr {ceil($low / $step - 1e-9)}]
  set last [expr {floor($high / $step + 1e-9)}]
  for {set i $first} {$i <= $last} {set i [expr {$i + 1}]} {
    lappend values [expr {$i == 0 ? 0.0 : $i * $step}]
  }
  return $values
}

proc tick_label {value step} {
  set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
  set text [format %.*f $decimals $value]
  if {[regexp {^-0\.?0*$} $text]} { set text [string range $text 1 end] }
  return $text
}

# Data span widened by 5 % and rounded out to whole ticks
proc auto_range {values} {
  set low [tcl::mathfunc::min {*}$values]
  set high [tcl::mathfunc::max {*}$values]
  if {$high - $low < 1e-12 * max(1.0, abs($high))} {
    set low [expr {$low - 0.5}]
    set high [expr {$high + 0.5}]
  }
  set margin [expr {0.05 * ($high - $low)}]
  set low [expr {$low - $margin}]
  set high [expr {$high + $margin}]
  set step [tick_step $low $high]
  return [list [expr {floor($low / $step + 1e-9) * $step}] [expr {ceil($high / $step - 1e-9) * $step}]]
}

# DRAWING

proc quoted {text} {
  return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Pixel mapping of the plot area {left top right bottom} onto {xlow xhigh ylow yhigh}
proc pixel_x {x area span} {
  lassign $area left top right bottom
  lassign $span xlow xhigh
  return [format %.2f [expr {$left + double($x - $xlow) / ($xhigh - $xlow) * ($right - $left)}]]
}

proc pixel_y {y area span} {
  lassign $area left top right bottom
  lassign $span xlow xhigh ylow yhigh
  return [format %.2f [expr {$bottom - double($y - $ylow) / ($yhigh - $ylow) * ($bottom - $top)}]]
}

proc polyline {points area span} {
  set pairs {}
  foreach {x y} $points {
    lappend pairs "[pixel_x $x $area $span],[pixel_y $y $area $span]"
  }
  return "polyline [join $pairs { }]"
}

# Returns the MVG text of the whole plot
proc draw {options curves dashed markers} {
  global palette font
  lassign [split [dict get $options size] x] width height

  # RANGES
  set xs {}
  set ys {}
  foreach curve [concat $curves $dashed] {
    foreach {x y} [lindex $curve 0] {
      lappend xs $x
      lappend ys $y
    }
  }
  set xrange [dict get $options xrange]
  if {![llength $xrange]} { set xrange [auto_range $xs] }
  set yrange [dict get $options yrange]
  if {![llength $yrange]} { set yrange [auto_range $ys] }
  set span [concat $xrange $yrange]

  # AREA
  # Legend to the right of the plot, as wide as its longest label
  set longest 0
  foreach curve [concat $curves $dashed] {
    set longest [expr {max($longest, [string length [lindex $curve 1]])}]
  }
  set legend_width [expr {40 + 7 * $longest}]
  set top [expr {[dict get $options title] eq "" ? 16 : 36}]
  set bottom [expr {$height - ([dict get $options note] eq "" ? 48 : 62)}]
  set area [list 72 $top [expr {$width - $legend_width - 16}] $bottom]
  lassign $area left top right bottom

  set mvg {}
  lappend mvg "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"
  lappend mvg "font [quoted $font]" "font-size 12" "stroke-antialias 1" "text-antialias 1"
  lappend mvg "push defs" "push clip-path \"area\"" "push graphic-context"
  lappend mvg "rectangle $left,$top $right,$bottom" "pop graphic-context" "pop clip-path" "pop defs"

  # GRID AND TICKS
  set xstep [tick_step {*}$xrange]
  set ystep [tick_step {*}$yrange]
  lappend mvg "push graphic-context" "stroke #e0e0e0" "stroke-width 1" "fill none"
  foreach x [ticks {*}$xrange $xstep] {
    set px [pixel_x $x $area $span]
    lappend mvg "line $px,$top $px,$bottom"
  }
  foreach y [ticks {*}$yrange $ystep] {
    set py [pixel_y $y $area $span]
    lappend mvg "line $left,$py $right,$py"
  }
  lappend mvg "pop graphic-context"
  lappend mvg "push graphic-context" "stroke black" "stroke-width 1" "fill none"
  lappend mvg "rectangle $left,$top $right,$bottom"
  foreach x [ticks {*}$xrange $xstep] {
    set px [pixel_x $x $area $span]
    lappend mvg "line $px,$bottom $px,[expr {$bottom + 5}]"
  }
  foreach y [ticks {*}$yrange $ystep] {
    set py [pixel_y $y $area $span]
    lappend mvg "line [expr {$left - 5}],$py $left,$py"
  }
  lappend mvg "pop graphic-context"
  lappend mvg "push graphic-context" "fill black" "stroke none" "text-anchor middle"
  foreach x [ticks {*}$xrange $xstep] {
    lappend mvg "text [pixel_x $x $area $span],[expr {$bottom + 19}] [quoted [tick_label $x $xstep]]"
  }
  lappend mvg "text-anchor end"
  foreach y [ticks {*}$yrange $ystep] {
    lappend mvg "text [expr {$left - 8}],[expr {[pixel_y $y $area $span] + 4}] [quoted [tick_label $y $ystep]]"
  }
  lappend mvg "pop graphic-context"

  # LABELS
  lappend mvg "push graphic-context" "fill black" "stroke none" "text-anchor middle"
  set middle [expr {($left + $right) / 2.0}]
  if {[dict get $options title] ne ""} {
    lappend mvg "font-size 14" "text $middle,22 [quoted [dict get $options title]]" "font-size 12"
  }
  lappend mvg "text $middle,[expr {$bottom + 38}] [quoted [dict get $options xlabel]]"
  lappend mvg "push graphic-context" "translate 18,[expr {($top + $bottom) / 2.0}]" "rotate -90"
  lappend mvg "text 0,0 [quoted [dict get $options ylabel]]" "pop graphic-context"
  if {[dict get $options note] ne ""} {
    lappend mvg "fill #606060" "font-size 10" "text-anchor start"
    lappend mvg "text 8,[expr {$height - 8}] [quoted [dict get $options note]]"
  }
  lappend mvg "pop graphic-context"

  # MARKERS
  foreach {x label} $markers {
    if {$x < [lindex $span 0] || $x > [lindex $span 1]} continue
    set px [pixel_x $x $area $span]
    lappend mvg "push graphic-context" "stroke #505050" "stroke-width 1" "stroke-dasharray 2 3" "fill none"
    lappend mvg "line $px,$top $px,$bottom" "pop graphic-context"
    lappend mvg "push graphic-context" "fill #505050" "stroke none" "font-size 11"
    lappend mvg "text [expr {$px + 4}],[expr {$top + 14}] [quoted $label]" "pop graphic-context"
  }

  # CURVES
  # The n-th dashed curve takes the n-th solid curve's colour
  set index 0
  foreach curve $curves {
    set colour [lindex $palette [expr {$index % [llength $palette]}]]
    lappend mvg "push graphic-context" "clip-path url(#area)" "stroke [quoted $colour]" "stroke-width 1.6"
    lappend mvg "fill none" "stroke-linejoin round" [polyline [lindex $curve 0] $area $span] "pop graphic-context"
    incr index
  }
  set index 0
  foreach curve $dashed {
    set colour [lindex $palette [expr {$index % [llength $palette]}]]
    lappend mvg "push graphic-context" "clip-path url(#area)" "stroke [quoted $colour]" "stroke-width 1.6"
    lappend mvg "stroke-dasharray 7 4" "fill none" [polyline [lindex $curve 0] $area $span] "pop graphic-context"
    incr index
  }

  # LEGEND
  set x0 [expr {$right + 14}]
  set y0 [expr {$top + 12}]
  set entries {}
  set index 0
  foreach curve $curves {
    lappend entries [lindex $curve 1] $index none
    incr index
  }
  set index 0
  foreach curve $dashed {
    lappend entries [lindex $curve 1] $index "7 4"
    incr index
  }
  foreach {label index dashes} $entries {
    set colour [lindex $palette [expr {$index % [llength $palette]}]]
    lappend mvg "push graphic-context" "stroke [quoted $colour]" "stroke-width 1.6" "fill none"
    if {$dashes ne "none"} { lappend mvg "stroke-dasharray $dashes" }
    lappend mvg "line $x0,$y0 [expr {$x0 + 24}],$y0" "pop graphic-context"
    lappend mvg "push graphic-context" "fill black" "stroke none"
    lappend mvg "text [expr {$x0 + 30}],[expr {$y0 + 4}] [quoted $label]" "pop graphic-context"
    set y0 [expr {$y0 + 18}]
  }
  return [join $mvg \n]
}

# COMMAND LINE

# Ranges are in scaled units, and -xrange drops the points outside it. -dashed-xscale scales
# the dashed curves alone, which may come from another tool's time unit.
proc parse_arguments {arguments} {
  set options [dict create title "" xlabel "" ylabel "" note "" xscale 1 dashed-xscale "" yscale 1 xrange {} yrange {} \
    size 640x400 curves {} dashed {} markers {}]
  if {[llength $arguments] < 1} { error "usage: plot.tcl OUTPUT.png ?option value ...?" }
  dict set options output [lindex $arguments 0]
  set arguments [lrange $arguments 1 end]
  while {[llength $arguments]} {
    set name [lindex $arguments 0]
    switch -- $name {
      -curve - -dashed {
        if {[llength $arguments] < 3} { error "$name takes a file and a label" }
        dict lappend options [expr {$name eq "-curve" ? "curves" : "dashed"}] \
          [list [lindex $arguments 1] [lindex $arguments 2]]
        set arguments [lrange $arguments 3 end]
      }
      -title - -xlabel - -ylabel - -note - -xscale - -dashed-xscale - -yscale - -xrange - -yrange - -size -
      -markers {
        if {[llength $arguments] < 2} { error "$name takes a value" }
        dict set options [string range $name 1 end] [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
      }
      default { error "unknown option '$name'" }
    }
  }
  if {[dict get $options dashed-xscale] eq ""} {
    dict set options dashed-xscale [dict get $options xscale]
  }
  foreach name {xscale dashed-xscale yscale} {
    if {![string is double -strict [dict get $options $name]]} { error "-$name is not a number" }
  }
  foreach name {xrange yrange} {
    set range [dict get $options $name]
    if {[llength $range] && ([llength $range] != 2 || ![string is double -strict [lindex $range 0]]
        || ![string is double -strict [lindex $range 1]] || [lindex $range 0] >= [lindex $range 1])} {
      error "-$name takes two increasing numbers"
    }
  }
  if {![regexp {^\d+x\d+$} [dict get $options size]]} { error "-size takes WIDTHxHEIGHT" }
  if {![llength [dict get $options curves]]} { error "no -curve" }
  return $options
}

proc main {arguments} {
  set options [parse_arguments $arguments]
  set yscale [dict get $options yscale]
  set xrange [dict get $options xrange]
  foreach kind {curves dashed} {
    set xscale [dict get $options [expr {$kind eq "curves" ? "xscale" : "dashed-xscale"}]]
    set loaded($kind) {}
    foreach entry [dict get $options $kind] {
      lassign $entry file label
      if {[catch {prepare [read_columns $file] $xscale $yscale $xrange} points]} {
        error "$file: $points"
      }
      lappend loaded($kind) [list $points $label]
    }
  }
  set markers {}
  if {[dict get $options markers] ne ""} {
    foreach {x label} [read_markers [dict get $options markers]] {
      lappend markers [expr {$x * [dict get $options xscale]}] $label
    }
  }
  set mvg [draw $options $loaded(curves) $loaded(dashed) $markers]

  # The MVG is kept beside the PNG's run data, not in doc/
  set output [dict get $options output]
  set root [file normalize [file join [file dirname [info script]] ..]]
  set folder [file join $root build plots]
  file mkdir $folder
  set path [file join $folder [file rootname [file tail $output]].mvg]
  set handle [open $path w]
  puts $handle $mvg
  close $handle
  # Read through the MVG coder, since the usual security policy refuses -draw @file. -strip
  # drops the time stamps, so a plot of the same data is the same file.
  exec magick mvg:$path -strip -colors 64 -define png:compression-level=9 PNG8:$output
  puts "plot: $output, [file size $output] bytes"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {main $argv} message]} {
    puts stderr "plot: $message"
    exit 1
  }
}
