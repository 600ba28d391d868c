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
# Each pin is also listed for the tile of layout/column_pair.tcl
set pins {}
proc pin {name layer x y} {
    global pins
    box [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make
    lappend pins [list $name $layer $x $y]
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
set mr_x 1.75
set mw_x 5.8
set rbl_x 2.155
set wbl_x 6.285
set mim_x 5.8
# Track centres above each row's devices, top down: SN, VSS, RWL, VSS, WWL
set sn_y 1.0
set shield_y 0.44
set wwl_y -0.88

# ARRAY
# RWL on MR's source and WWL on MW's gate, each between two VSS tracks, since an idle WWL
# dips below VLOW as a RWL beside it falls. SN runs on met2 above the upper VSS track, from
# MR's gate to MW's source, and up a via stack over MR's gate to the MIM's top plate.
for {set i 0} {$i < $rows} {incr i} {
    set y [expr {2.0 + $pitch * $i}]
    mos mr$i sky130_fd_pr__nfet_01v8_lvt $mr_x $y 0.42 0.15 top
    mos mw$i sky130_fd_pr__nfet_g5v0d10v5 $mw_x $y 0.42 0.5 bottom
    mim xcs$i [expr {$mim_x - 2.43}] [expr {$y - 1.7}] 3.0
    foreach offset [list $shield_y 0 [expr {-$shield_y}] $wwl_y] {
        rect metal2 0 [expr {$y + $offset - 0.15}] $width [expr {$y + $offset + 0.15}]
    }
    foreach offset [list $shield_y [expr {-$shield_y}]] {
        via via1 0.3 [expr {$y + $offset}]
    }
    pin RWL$i metal2 0.3 $y
    pin WWL$i metal2 0.3 [expr {$y + $wwl_y}]
    # RWL
    rect metal1 [expr {$mr_x - 0.35}] [expr {$y - 0.16}] [expr {$mr_x - 0.09}] [expr {$y + 0.16}]
    via via1 [expr {$mr_x - 0.22}] $y
    # WWL
    rect metal1 [expr {$mw_x - 0.13}] [expr {$y + $wwl_y - 0.16}] [expr {$mw_x + 0.13}] [expr {$y - 0.325}]
    via via1 $mw_x [expr {$y + $wwl_y}]
    # SN
    set sn [expr {$y + $sn_y}]
    rect metal2 [expr {$mr_x - 0.25}] [expr {$sn - 0.15}] [expr {$mw_x - 0.16}] [expr {$sn + 0.15}]
    rect metal2 [expr {$mr_x - 0.25}] [expr {$sn - 0.25}] [expr {$mr_x + 0.25}] [expr {$sn + 0.25}]
    rect metal1 [expr {$mr_x - 0.145}] [expr {$y + 0.36}] [expr {$mr_x + 0.145}] [expr {$sn + 0.16}]
    rect metal1 [expr {$mw_x - 0.54}] [expr {$y - 0.21}] [expr {$mw_x - 0.28}] [expr {$sn + 0.16}]
    via via1 [expr {$mw_x - 0.41}] $sn
    via via1 $mr_x $sn
    via via2 $mr_x $sn
    via via3 $mr_x $sn
    rect metal3 [expr {$mr_x - 0.25}] [expr {$sn - 0.25}] [expr {$mr_x + 0.25}] [expr {$sn + 0.25}]
    rect metal4 [expr {$mr_x - 0.18}] [expr {$sn - 0.175}] 4.0 [expr {$sn + 0.175}]
}
# Bitlines on MR's drain and MW's drain
rect metal1 [expr {$rbl_x - 0.115}] -1.76 [expr {$rbl_x + 0.115}] [expr {$top - 1.8}]
rect metal1 [expr {$wbl_x - 0.115}] -1.0 [expr {$wbl_x + 0.115}] [expr {$top - 1.8}]

# DEEP N-WELL
# One deep n-well under the array, drawn to the slice's edges so that abutted slices share
# it: separate wells 9 um apart could not keep the 6.3 um of dnwell.3. Its n-well runs
# 0.4 um past each edge, so that the slice alone closes its ring. Two holes in the n-well:
# MR in a p-well on VSS, MW in a p-well on VNEG.
rect dnwell 0 -1.33 $width [expr {$top + 1.33}]
rect nwell -0.4 -1.73 [expr {$width + 0.4}] [expr {$top + 1.73}]
foreach {x1 x2} {1.03 2.46 3.63 7.2} {
    box [um $x1] [um -0.3] [um $x2] [um [expr {$top + 0.3}]]
    erase nwell
    paint pwell
}
# Keep MV diffusion 0.825 um from this low-voltage n-well (hvi.5)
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
# Taps of the VSS p-well between rows, through local interconnect to the VSS rail
for {set i 0} {$i < $rows - 1} {incr i} {
    set y [expr {4.0 + $pitch * $i}]
    rect psd 1.25 [expr {$y - 0.225}] 1.9 [expr {$y + 0.225}]
    rect psc 1.315 [expr {$y - 0.085}] 1.835 [expr {$y + 0.085}]
    rect locali 0.175 [expr {$y - 0.165}] 1.875 [expr {$y + 0.165}]
    rect viali 0.215 [expr {$y - 0.085}] 0.385 [expr {$y + 0.085}]
}

# MIM BOTTOM PLATES
# Merge the 16 plates into one, since plates closer than 1.2 um fail capm.2b.
# A VSS spine at the edge takes the plate down through the periphery.
set spine_x 8.65
rect metal3 [expr {$mim_x - 2.43}] 0.3 [expr {$spine_x + 0.2}] [expr {$top - 0.3}]

# PERIPHERY
# Rows of devices with their gates up and their sources and drains down. Between two rows
# runs a channel of met2 tracks. The row above drops onto the upper tracks and the row below
# rises to the lower ones, so no two met1 drops cross. Nets that span channels ride met3
# risers. Sense pair in two rows, A B over B A, with a shorted dummy at each row end.
# The sense amplifier is the mirror of itself about x = 4.1, where SAE rises: RBL, XA and
# ZERO_b on one side face REF, XB and ONE_b on the other, so SAE's edge couples alike into both.
# The tail device is drawn as two halves, VSS outside, for the same reason.
# Each device: name model w l x gate left right
set periphery {
    {{dummy0 nfet_01v8 2.0 0.5 2.0 VSS VSS VSS} {xm2a nfet_01v8 2.0 0.5 3.4 RBL XA TAIL}
     {xm3a nfet_01v8 2.0 0.5 4.8 REF TAIL XB} {dummy1 nfet_01v8 2.0 0.5 6.2 VSS VSS VSS}}
    {{dummy2 nfet_01v8 2.0 0.5 2.0 VSS VSS VSS} {xm3b nfet_01v8 2.0 0.5 3.4 REF XB TAIL}
     {xm2b nfet_01v8 2.0 0.5 4.8 RBL TAIL XA} {dummy3 nfet_01v8 2.0 0.5 6.2 VSS VSS VSS}}
    {{xmn nfet_01v8 0.42 0.15 1.4 DATA_b WBL VSS} {xm4 nfet_01v8 8.0 0.3 2.525 ONE_b XA ZERO_b}
     {xm1a nfet_01v8 1.0 0.15 3.6 SAE VSS TAIL} {xm1b nfet_01v8 1.0 0.15 4.6 SAE TAIL VSS}
     {xm5 nfet_01v8 8.0 0.3 5.675 ZERO_b ONE_b XB}}
    {{xm8 pfet_01v8 0.5 0.15 2.525 SAE ZERO_b VDD} {xm6 pfet_01v8 1.0 0.15 3.575 ONE_b VDD ZERO_b}
     {xm7 pfet_01v8 1.0 0.15 4.625 ZERO_b ONE_b VDD} {xm9 pfet_01v8 0.5 0.15 5.675 SAE VDD ONE_b}
     {xmp pfet_01v8 0.84 0.15 6.8 DATA_b WBL VDD}}
    {{xprecharge1 pfet_01v8 1.0 0.15 3.05 PRE_b RBL VDD} {xm10 pfet_01v8 0.5 0.15 4.1 SAE XA XB}
     {xreference1 pfet_01v8 1.0 0.15 5.15 PRE_b VREF REF}}
    {{xprecharge2 pfet_01v8 4.0 0.15 3.05 CLAMP_b RBL VDD} {xm11 pfet_01v8 1.0 0.15 4.1 SAE ONE_b ZERO_b}
     {xreference2 pfet_01v8 4.0 0.15 5.15 CLAMP_b VREF REF}}
}
# Tracks of each channel, top down. Channel 0 also takes the bitlines from the array.
# Keep RBL and REF apart, with a quiet line beside each. ONE_b and ZERO_b take two tracks in
# channel 3, since their drops from above and rises from below meet at mirrored places.
set channels {
    {WBL RBL VSS REF}
    {TAIL VSS XA XB REF VSS RBL}
    {TAIL VSS XA XB VSS ONE_b ZERO_b DATA_b SAE}
    {TAIL XA XB VSS WBL ZERO_b ONE_b ONE_b ZERO_b DATA_b SAE}
    {ZERO_b ONE_b WBL VDD SAE PRE_b}
    {XA XB VDD RBL VREF REF VDD SAE CLAMP_b}
    {ONE_b ZERO_b RBL VDD REF VREF}
}
# Risers in pairs about SAE's, TAIL on both sides of it. VREF and DATA_b share a column at
# different heights, beside RBL's. REF's lies between a VSS riser and the VSS spine, away
# from WBL's.
set risers {RBL 0.9 VREF 1.54 DATA_b 1.54 ZERO_b 2.18 XA 2.82 TAIL 3.46 SAE 4.1 TAIL 4.74
    XB 5.38 ONE_b 6.02 WBL 6.66 VSS 7.3 REF 7.94}
proc riser_xs {net} {
    global risers
    set xs {}
    foreach {name x} $risers { if {$name eq $net} { lappend xs $x } }
    return $xs
}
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
lappend reach(0,VSS,[track_y 0 VSS above]) $spine_x
via via2 $spine_x [track_y 0 VSS above]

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
        lappend xs {*}[riser_xs $net]
        # Supply tracks run the width of the slice, as quiet lines beside their neighbours
        if {$net eq "VSS"} { lappend xs 0.3; via via1 0.3 $t }
        if {$net eq "VDD"} { lappend xs 0.3 7.8; via via1 7.8 $t }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        rect metal2 $x1 [expr {$t - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$t + 0.15}]
        if {$net in $ports && ![info exists labelled($net)]} {
            pin $net metal2 [expr {$x1 + 0.1}] $t
            set labelled($net) 1
        }
    }
}

# RISERS
foreach {net x} $risers {
    set ys {}
    foreach key [array names track *,$net] { lappend ys {*}$track($key) }
    foreach t $ys { via via2 $x $t }
    set y1 [tcl::mathfunc::max {*}$ys]
    set y2 [tcl::mathfunc::min {*}$ys]
    if {$net eq "REF"} { set y2 [expr {$y2 - 0.6}] }
    # Run the VSS riser the whole length of REF's, which WBL's and ONE_b's would see
    if {$net eq "VSS"} {
        foreach key [array names track *,REF] { set y2 [tcl::mathfunc::min $y2 {*}$track($key)] }
        set y2 [expr {$y2 - 0.6}]
    }
    rect metal3 [expr {$x - 0.17}] [expr {$y2 - 0.165}] [expr {$x + 0.17}] [expr {$y1 + 0.165}]
}

# RBL SHIELD
# Fill the column of DATA_b's and VREF's risers beside RBL's: a VSS riser above DATA_b's,
# and VREF's riser run up to DATA_b's. REF's riser has VSS on both sides, and without this a
# latch riser would see RBL's across the gap.
set shield_x [lindex [riser_xs DATA_b] 0]
set data_ys [concat {*}[lmap key [array names track *,DATA_b] {set track($key)}]]
set vss_ys [concat {*}[lmap key [array names track *,VSS] {set track($key)}]]
set stub_bottom [expr {[tcl::mathfunc::max {*}$data_ys] + 0.465}]
set stub_ys [lmap t $vss_ys {expr {$t - 0.165 >= $stub_bottom ? $t : [continue]}}]
foreach t $stub_ys { via via2 $shield_x $t }
rect metal3 [expr {$shield_x - 0.17}] $stub_bottom [expr {$shield_x + 0.17}] \
    [expr {[tcl::mathfunc::max {*}$stub_ys] + 0.165}]
set vref_top [expr {[tcl::mathfunc::min {*}$data_ys] - 0.465}]
set vref_ys [concat {*}[lmap key [array names track *,VREF] {set track($key)}]]
rect metal3 [expr {$shield_x - 0.17}] [tcl::mathfunc::max {*}$vref_ys] [expr {$shield_x + 0.17}] $vref_top

# REFERENCE CAPACITOR
# Top plate from the REF riser on metal 4, bottom plate to the VSS rail on met2
set ref_x [riser_xs REF]
set ref_bottom [expr {[track_y 6 REF below] - 0.6}]
set mim_y [expr {$ref_bottom - 1.6 - 2.6}]
mim xc1 2.6 $mim_y 2.2
rect metal3 [expr {$ref_x - 0.17}] [expr {$ref_bottom - 0.2}] [expr {$ref_x + 0.17}] [expr {$ref_bottom + 0.2}]
via via3 $ref_x $ref_bottom
rect metal4 3.75 [expr {$ref_bottom - 0.18}] [expr {$ref_x + 0.18}] [expr {$ref_bottom + 0.18}]
rect metal4 3.75 [expr {$mim_y + 1.8}] 4.05 $ref_bottom
rect metal2 0.1 [expr {$mim_y + 1.15}] 5.65 [expr {$mim_y + 1.45}]
via via1 0.3 [expr {$mim_y + 1.3}]
via via2 5.45 [expr {$mim_y + 1.3}]
set bottom_y [expr {$mim_y - 0.5}]
# The VSS spine runs down beside REF's riser to the capacitor
rect metal3 [expr {$spine_x - 0.2}] [expr {$ref_bottom - 0.4}] [expr {$spine_x + 0.2}] 0.3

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
set handle [open column_slice.pins w]
puts $handle [join $pins \n]
close $handle
puts "column_slice: [box values]"
quit -noprompt
