# Two column slices abutted at the macro's pitch, the smallest tile that shows the shared deep
# n-well and the wordlines running through. Reads the slice that layout/column_slice.tcl wrote.
cd build/layout
snap internal
set pitch 9.0
proc um {v} { return [format %.3fum $v] }

# TILE
load column_pair
for {set column 0} {$column < 2} {incr column} {
    box [um [expr {$column * $pitch}]] 0um [um [expr {$column * $pitch}]] 0um
    getcell column_slice child 0 0
}

# PORTS
# The slice's pins, as layout/column_slice.tcl listed them. Wordlines join by abutment and
# are labelled once. Each slice keeps its own data and latch outputs, numbered by column.
# The rest are labelled on both slices and joined above.
set own {DATA_b ONE_b ZERO_b}
set handle [open column_slice.pins]
set pins [split [string trim [read $handle]] \n]
close $handle
# A label needs a shape of the tile's own under it: paint a patch of the slice's metal there
proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    box [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make
}
foreach entry $pins {
    lassign $entry name layer x y
    if {[regexp {^[WR]WL[0-9]+$} $name]} {
        pin $name $layer $x $y
        continue
    }
    for {set column 0} {$column < 2} {incr column} {
        set label [expr {$name in $own ? "$name$column" : $name}]
        pin $label $layer [expr {$x + $column * $pitch}] $y
    }
}

# OUTPUT
select top cell
port renumber
save column_pair
gds write column_pair.gds
puts "column_pair: [box values]"
quit -noprompt
