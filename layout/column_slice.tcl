# Start from an empty folder, or load reads the slice of the last run
file delete -force build/layout
file mkdir build/layout
cd build/layout
load column_slice
snap internal

# DRAWING
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# Magic draws via1 0.26, via2 0.28 and via3 0.32 square, cut and enclosure together
proc via {layer x y} {
    set h [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make
}

# DEVICES
# The kit's generators draw each device round its channel centre and place it by the lower
# left corner of its bounding box. That corner is the diffusion edge, or the n-well 0.18 um
# round a PMOS, and the poly end or the gate contact below.
proc mos {name model x y w l {contact top}} {
    set side [expr {$l / 2 + 0.29}]
    set below [expr {$contact eq "top" ? 0.13 : 0.44}]
    if {[string match *pfet* $model]} {
        set side [expr {$side + 0.18}]
        set below [expr {$contact eq "top" ? 0.18 : 0.485}]
    }
    box [um [expr {$x - $side}]] [um [expr {$y - $w / 2 - $below}]] \
        [um [expr {$x - $side}]] [um [expr {$y - $w / 2 - $below}]]
    set topc [expr {$contact eq "top"}]
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 topc $topc botc [expr {!$topc}]
}
proc mim {name x y side} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
}

# FLOORPLAN
# In um. x runs across the slice with the wordlines, y along it with the bitlines.
set pitch 4.0
set rows 16
set width 9.0
set top [expr {$rows * $pitch}]
set mr_x 1.4
set mw_x 5.8
set rbl_x 1.805
set wbl_x 6.285
set mim_x 5.8

# ARRAY
# RWL on MR's source and WWL on MW's gate. SN runs on met2 from MR's gate to MW's source,
# and up through an island in metal 3 to the MIM's top plate.
for {set i 0} {$i < $rows} {incr i} {
    set y [expr {2.0 + $pitch * $i}]
    mos mr$i sky130_fd_pr__nfet_01v8_lvt $mr_x $y 0.42 0.15 top
    mos mw$i sky130_fd_pr__nfet_g5v0d10v5 $mw_x $y 0.42 0.5 bottom
    mim xcs$i [expr {$mim_x - 2.43}] [expr {$y - 1.7}] 3.0
    rect metal2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    rect metal2 0 [expr {$y - 0.635}] $width [expr {$y - 0.335}]
    rect metal2 1.1 [expr {$y + 0.37}] [expr {$mw_x - 0.19}] [expr {$y + 0.67}]
    pin RWL$i metal2 0.3 $y
    pin WWL$i metal2 0.3 [expr {$y - 0.485}]
    # RWL
    rect metal1 1.05 [expr {$y - 0.16}] 1.31 [expr {$y + 0.16}]
    via via1 1.18 $y
    # WWL
    rect metal1 [expr {$mw_x - 0.13}] [expr {$y - 0.645}] [expr {$mw_x + 0.13}] [expr {$y - 0.325}]
    via via1 $mw_x [expr {$y - 0.485}]
    # SN
    rect metal1 1.27 [expr {$y + 0.36}] 1.53 [expr {$y + 0.68}]
    via via1 1.4 [expr {$y + 0.52}]
    rect metal1 [expr {$mw_x - 0.54}] [expr {$y - 0.21}] [expr {$mw_x - 0.28}] [expr {$y + 0.68}]
    via via1 [expr {$mw_x - 0.41}] [expr {$y + 0.52}]
    via via2 1.44 [expr {$y + 0.52}]
    rect metal3 1.2 [expr {$y + 0.3}] 2.1 [expr {$y + 0.74}]
    via via3 1.85 [expr {$y + 0.52}]
    rect metal4 1.68 [expr {$y + 0.345}] 4.0 [expr {$y + 0.695}]
}
# Bitlines on MR's drain and MW's drain
rect metal1 1.69 -1.76 1.92 [expr {$top - 1.8}]
rect metal1 [expr {$wbl_x - 0.115}] -1.0 [expr {$wbl_x + 0.115}] [expr {$top - 1.8}]

# WRITE P-WELL
# Deep n-well ringed by n-well on VDD, with the VNEG p-well in the hole.
# Keep MV diffusion 0.825 um from this low-voltage n-well (hvi.5).
rect dnwell 2.6 -1.33 8.23 [expr {$top + 1.33}]
rect nwell 2.2 -1.73 8.63 [expr {$top + 1.73}]
box [um 3.63] [um -0.3] [um 7.2] [um [expr {$top + 0.3}]]
erase nwell
paint pwell
rect mvpsd 4.46 0.7 4.86 [expr {$top - 0.7}]
rect mvpsc 4.575 0.85 4.745 [expr {$top - 0.85}]
rect locali 4.535 0.77 4.785 [expr {$top - 0.77}]
rect viali 4.575 [expr {$top - 1.1}] 4.745 [expr {$top - 0.93}]
rect metal1 4.41 [expr {$top - 1.27}] 4.91 [expr {$top - 0.77}]
pin VNEG metal1 4.66 [expr {$top - 1.0}]
# Ring tap under the VDD rail
rect nsd 7.6 -1.4 8.0 [expr {$top + 1.4}]
rect nsc 7.715 -1.25 7.885 [expr {$top + 1.25}]
rect locali 7.675 -1.33 7.925 [expr {$top + 1.33}]
rect viali 7.715 -1.2 7.885 [expr {$top + 1.2}]

# SUBSTRATE TAP
# Under the VSS rail, beside every MR
rect psd 0.15 0.0 0.45 $top
rect psc 0.215 0.15 0.385 [expr {$top - 0.15}]
rect locali 0.175 0.07 0.425 [expr {$top - 0.07}]
rect viali 0.215 0.2 0.385 [expr {$top - 0.2}]

# MIM BOTTOM PLATES
# Merge the 16 plates into one, since plates closer than 1.2 um fail capm.2b.
# A VSS spine takes the plate down to the periphery.
rect metal3 [expr {$mim_x - 2.43}] 0.3 [expr {$mim_x + 2.43}] [expr {$top - 0.3}]
rect metal3 7.9 -2.77 8.5 [expr {$top - 0.3}]

# PERIPHERY
# Rows of devices with their gates up and their sources and drains down. Between two rows
# runs a channel of met2 tracks. The row above drops onto the upper tracks and the row below
# rises to the lower ones, so no two met1 drops cross. Nets that span channels ride met3
# risers. Sense pair in two rows, A B over B A, with a shorted dummy at each row end.
# Each device: name model w l x gate left right
set periphery {
    {{dummy0 nfet_01v8 1.0 0.5 1.5 VSS VSS VSS} {xm2a nfet_01v8 1.0 0.5 2.9 RBL TAIL XA}
     {xm3a nfet_01v8 1.0 0.5 4.3 REF TAIL XB} {dummy1 nfet_01v8 1.0 0.5 5.7 VSS VSS VSS}}
    {{dummy2 nfet_01v8 1.0 0.5 1.5 VSS VSS VSS} {xm3b nfet_01v8 1.0 0.5 2.9 REF TAIL XB}
     {xm2b nfet_01v8 1.0 0.5 4.3 RBL TAIL XA} {dummy3 nfet_01v8 1.0 0.5 5.7 VSS VSS VSS}}
    {{xm4 nfet_01v8 4.0 0.3 1.5 ONE_b XA ZERO_b} {xm5 nfet_01v8 4.0 0.3 2.8 ZERO_b XB ONE_b}
     {xm1 nfet_01v8 2.0 0.15 4.0 SAE TAIL VSS} {xmn nfet_01v8 0.84 0.15 5.2 DATA_b WBL VSS}}
    {{xm6 pfet_01v8 1.0 0.15 1.4 ONE_b ZERO_b VDD} {xm7 pfet_01v8 1.0 0.15 2.45 ZERO_b ONE_b VDD}
     {xm8 pfet_01v8 0.5 0.15 3.5 SAE ZERO_b VDD} {xm9 pfet_01v8 0.5 0.15 4.55 SAE ONE_b VDD}
     {xmp pfet_01v8 1.68 0.15 5.6 DATA_b WBL VDD}}
    {{xm10 pfet_01v8 0.5 0.15 1.4 SAE XA XB} {xm11 pfet_01v8 1.0 0.15 2.45 SAE ONE_b ZERO_b}
     {xprecharge1 pfet_01v8 1.0 0.15 3.5 PRE_b RBL VDD} {xreference1 pfet_01v8 1.0 0.15 4.55 PRE_b REF VREF}}
    {{xprecharge2 pfet_01v8 4.0 0.15 1.6 CLAMP_b RBL VDD} {xreference2 pfet_01v8 4.0 0.15 3.0 CLAMP_b REF VREF}}
}
# Tracks of each channel, top down. Channel 0 also takes the bitlines from the array.
# Keep RBL and REF apart, with a quiet line beside each, and keep each side of the latch
# the mirror of the other: XA with XB, ONE_b with ZERO_b.
set channels {
    {WBL RBL VSS REF}
    {XA TAIL XB VSS REF VSS RBL}
    {XA TAIL XB VSS ONE_b ZERO_b DATA_b SAE}
    {XA TAIL XB VSS WBL ZERO_b ONE_b ZERO_b DATA_b SAE}
    {ZERO_b ONE_b WBL VDD SAE PRE_b}
    {ONE_b XA XB ZERO_b VDD RBL VREF REF VDD CLAMP_b}
    {RBL VDD REF VREF}
}
set riser_x {RBL 0.9 VREF 1.54 SAE 2.18 TAIL 2.82 DATA_b 3.46 ZERO_b 4.1 XA 4.74 XB 5.38
    ONE_b 6.02 WBL 6.66 REF 7.3}
set ports {PRE_b CLAMP_b SAE DATA_b VREF ONE_b ZERO_b}

# Track y of a net in a channel, the first for drops from above and the last for rises from below
proc track_y {channel net from} {
    global track
    set ys $track($channel,$net)
    return [expr {$from eq "above" ? [lindex $ys 0] : [lindex $ys end]}]
}
proc drop {channel net x y from} {
    global reach
    set t [track_y $channel $net $from]
    set y1 [expr {$from eq "above" ? $t - 0.16 : $y}]
    set y2 [expr {$from eq "above" ? $y : $t + 0.16}]
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    via via1 $x $t
    lappend reach($channel,$net,$t) $x
}
proc tap {kind y x1 x2} {
    rect [lindex $kind 0] $x1 [expr {$y - 0.225}] $x2 [expr {$y + 0.225}]
    rect [lindex $kind 1] [expr {$x1 + 0.065}] [expr {$y - 0.085}] [expr {$x2 - 0.065}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.025}] [expr {$y - 0.165}] [expr {$x2 - 0.025}] [expr {$y + 0.165}]
}

# Keep channel 0 1.34 um below the MIMs of row 0, the metal 3 spacing to a MIM
set y -1.1
foreach net [lindex $channels 0] {
    lappend track(0,$net) $y
    set y [expr {$y - 0.5}]
}
lappend reach(0,RBL,[track_y 0 RBL above]) $rbl_x
via via1 $rbl_x [track_y 0 RBL above]
rect metal1 [expr {$rbl_x - 0.13}] [expr {[track_y 0 RBL above] - 0.16}] [expr {$rbl_x + 0.13}] [expr {[track_y 0 RBL above] + 0.16}]
lappend reach(0,WBL,[track_y 0 WBL above]) $wbl_x
via via1 $wbl_x [track_y 0 WBL above]
rect metal1 [expr {$wbl_x - 0.13}] [expr {[track_y 0 WBL above] - 0.16}] [expr {$wbl_x + 0.13}] 0
lappend reach(0,VSS,[track_y 0 VSS above]) 8.2
via via2 8.2 [track_y 0 VSS above]

set row 0
foreach devices $periphery {
    incr row
    # Gate contacts 0.3 below the last track of the channel above
    set gate_y [expr {$y + 0.5 - 0.3}]
    set row_top [expr {$gate_y - 0.32}]
    set bottom $row_top
    foreach device $devices {
        lassign $device name model w l x gate left right
        mos $name sky130_fd_pr__$model $x [expr {$row_top - $w / 2}] $w $l top
        set contact [expr {[string match pfet* $model] ? 0.32 : 0.275}]
        drop [expr {$row - 1}] $gate $x [expr {$row_top + $contact}] below
        set bottom [expr {min($bottom, $row_top - $w)}]
        set p$name [list $x $row_top $w $l $left $right]
    }
    set pmos [string match pfet* [lindex $devices 0 1]]
    if {$row == 4} { set well_top [expr {$row_top + 0.7}] }
    # Channel below the row, with its tap under the upper tracks
    set y [expr {$bottom - 0.6}]
    foreach net [lindex $channels $row] {
        lappend track($row,$net) $y
        set y [expr {$y - 0.5}]
    }
    if {$pmos} {
        tap {nsd nsc} [expr {$bottom - 0.525}] 0.9 8.0
        rect viali 7.715 [expr {$bottom - 0.61}] 7.885 [expr {$bottom - 0.44}]
    } else {
        tap {psd psc} [expr {$bottom - 0.525}] 0.15 6.4
        rect viali 0.215 [expr {$bottom - 0.61}] 0.385 [expr {$bottom - 0.44}]
    }
    foreach device $devices {
        lassign [set p[lindex $device 0]] x dtop w l left right
        set offset [expr {$l / 2 + 0.145}]
        drop $row $left [expr {$x - $offset}] [expr {$dtop - $w / 2}] above
        drop $row $right [expr {$x + $offset}] [expr {$dtop - $w / 2}] above
    }
}
set bottom_y $y

# TRACKS
# Each track spans its drops and its riser, and a supply track reaches its rail
foreach key [array names track] {
    lassign [split $key ,] channel net
    foreach t $track($key) {
        set xs {}
        if {[info exists reach($channel,$net,$t)]} { set xs $reach($channel,$net,$t) }
        if {[dict exists $riser_x $net]} { lappend xs [dict get $riser_x $net] }
        if {$net eq "VSS"} { lappend xs 0.3; via via1 0.3 $t }
        if {$net eq "VDD"} { lappend xs 7.8; via via1 7.8 $t }
        set x1 [expr {min(0.3, [tcl::mathfunc::min {*}$xs]) - 0.2}]
        if {$net ni {VSS VDD} && $net ni $ports} { set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] }
        rect metal2 $x1 [expr {$t - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$t + 0.15}]
        if {$net in $ports && ![info exists labelled($net)]} {
            pin $net metal2 [expr {$x1 + 0.1}] $t
            set labelled($net) 1
        }
    }
}

# RISERS
foreach {net x} $riser_x {
    set ys {}
    foreach key [array names track *,$net] { lappend ys {*}$track($key) }
    foreach t $ys { via via2 $x $t }
    set y1 [tcl::mathfunc::max {*}$ys]
    set y2 [tcl::mathfunc::min {*}$ys]
    if {$net eq "REF"} { set y2 [expr {$y2 - 0.6}] }
    rect metal3 [expr {$x - 0.17}] [expr {$y2 - 0.165}] [expr {$x + 0.17}] [expr {$y1 + 0.165}]
}

# REFERENCE CAPACITOR
# Top plate from the REF riser on metal 4, bottom plate to the VSS rail on met2
set ref_x [dict get $riser_x REF]
set ref_bottom [expr {[track_y 6 REF below] - 0.6}]
set mim_y [expr {$ref_bottom - 1.6 - 2.6}]
mim xc1 2.6 $mim_y 2.4
rect metal3 [expr {$ref_x - 0.17}] [expr {$ref_bottom - 0.2}] [expr {$ref_x + 0.17}] [expr {$ref_bottom + 0.2}]
via via3 $ref_x $ref_bottom
rect metal4 3.75 [expr {$ref_bottom - 0.18}] [expr {$ref_x + 0.18}] [expr {$ref_bottom + 0.18}]
rect metal4 3.75 [expr {$mim_y + 1.8}] 4.05 $ref_bottom
rect metal2 0.1 [expr {$mim_y + 1.15}] 5.65 [expr {$mim_y + 1.45}]
via via1 0.3 [expr {$mim_y + 1.3}]
via via2 5.45 [expr {$mim_y + 1.3}]
set bottom_y [expr {$mim_y - 0.5}]

# PERIPHERY WELL
rect nwell 0.7 [expr {$bottom_y + 0.3}] 8.2 $well_top

# RAILS
# VSS and VDD on the two long edges, the whole height, so a neighbour sees only quiet lines
rect metal1 0 $bottom_y 0.6 [expr {$top + 1.6}]
rect metal1 7.5 $bottom_y 8.1 [expr {$top + 1.6}]
pin VSS metal1 0.3 [expr {$top + 0.5}]
pin VDD metal1 7.8 [expr {$top + 0.5}]

# OUTPUT
select top cell
port renumber
save column_slice
writeall force
gds write column_slice.gds
puts "column_slice: [box values]"
quit -noprompt
