# Cruvel steering cells layout

# One current-steering cell per DAC bit, each in proportion to its bit's current. A unit is 2 mA: one column
# of 6 lvt fingers of 11 um under one column of 6 cascode fingers of 11 um, for main or for dummy.
set units {3 8 2 4 1 2 0 1}
set unit_nf 6
set finger_w 11
set lvt_l 0.15
set cascode_l 0.5
set prebias_finger_w 10
set prebias_nf 3
set sink_finger_w 9.5
set sink_l 0.5
set sink_nf 6
set keeper_w 0.42
set keeper_l 4

# MIM sides in um, bit 0 to bit 3: the main node to out, and the opposite bootstrap output to each node
set out_side {2.58 3.65 5.16 7.3}
set boot_side {3.1 4.38 6.2 8.76}

# row order, main is A
# The cells sit in one row, symmetric about the middle: half of bit 3, half of bit 2, half of bit 1 and
# main0 on the left, the MIMs in the middle, then dummy0 and the mirrored halves of bit 1, 2 and 3. gp is fed
# from the left and gn from the right, and every cell has a half on each side, so both reach every cell
# alike. Bit 0 has one column of each, too few for ABBA; main0 and dummy0 are each other's mirror image.
# Each half lists its columns from the outer end, in ABBA order.
set halves {
    3 {A B B A A B B A}
    2 {A B B A}
    1 {A B}
    0 {A}
}

# floorplan in um, origin at the lower left
set pitch 11.0
set first_x 15.0
set slot 44.0

# bottom region: the tail joins between the halves (met3), the keeper row, the tail bars under the columns
# The join of bit 3 is the lowest and longest, each join rises to its own bars at the inner ends of its
# halves, so no join crosses another.
set join_y {3 {3.0 8.4} 2 {9.4 12.2} 1 {13.2 14.6}}
set keeper_y 16.8
set bar {19.0 24.4}
set gate_low {25.4 26.6}
set gate_high {27.8 29.0}
set lvt_y 35.7
set cascode_y 55.7
set vcas_line {62.7 64.7}
set collector_low {65.7 76.7}
set collector_high {77.7 89.7}

# tail feeds from the DAC at the bottom edge, on met3 and then met4 over the lower joins, sized at 1.5 mA
# per um: 16, 8, 4 and 2 mA. Bits 3 and 1 enter between the bootstrap spines, bits 0 and 2 outside them,
# so each feed keeps 3.7 um or more from the spines and from the other feeds.
set feeds {0 {-25.0 -23.6} 3 {-8.6 2.1} 1 {5.8 8.6} 2 {21.0 26.4}}

# tie tracks between the rows (met2), bottom to top, each cell's main below its dummy
# In the middle they fan out to the rows of MIMs, bit 3 lowest, then bit 0, 1 and 2.
set mim_rows {3 0 1 2}
set track_width 0.4
set track_pitch 0.8

# generator geometry at these sizes
set lvt_pitch 0.48
set cascode_pitch 0.79
set pad_row [expr {$finger_w / 2.0 + 0.275}]
set lvt_pad_ends {1.345 0.865}
set cascode_pad_end 2.205
set plate_inset 5.0
set lvt_strip 0.30
set cascode_strip 0.32
set lvt_ring [expr {$finger_w / 2.0 + 0.785}]
set cascode_ring [expr {$finger_w / 2.0 + 0.965}]

file mkdir build/layout
file delete -force build/layout/steering.mag
load steering -force
drc off
snap internal

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# Vias are painted after all metal, because metal painted later over a via would hide its cut.
set via_list {}
proc via {layer x1 y1 x2 y2} {
    lappend ::via_list [list $layer $x1 $y1 $x2 $y2]
}

# paint in a column's own coordinate u, which points away from its gate riser
proc urect {layer centre mirror u1 y1 u2 y2} {
    rect $layer [expr {$centre + $mirror * $u1}] $y1 [expr {$centre + $mirror * $u2}] $y2
}
proc uvia {layer centre mirror u1 y1 u2 y2} {
    via $layer [expr {$centre + $mirror * $u1}] $y1 [expr {$centre + $mirror * $u2}] $y2
}

# strap a row's strips to met2 toward its plates, odd strips on odd_side
proc strap_strips {x m first pitch strip y odd_side} {
    global unit_nf finger_w plate_inset
    for {set i 0} {$i <= $unit_nf} {incr i} {
        set u [expr {$first + $i * $pitch}]
        set side [expr {$i % 2 ? $odd_side : -$odd_side}]
        urect m1 $x $m [expr {$u - $strip / 2}] [expr {$y - $finger_w / 2.0}] \
            [expr {$u + $strip / 2}] [expr {$y + $finger_w / 2.0}]
        urect m2 $x $m [expr {$u - $strip / 2}] [expr {$y + $side * 0.3}] \
            [expr {$u + $strip / 2}] [expr {$y + $side * $plate_inset}]
        uvia via1 $x $m [expr {$u - 0.13}] [expr {$y + $side * 0.35}] \
            [expr {$u + 0.13}] [expr {$y + $side * ($finger_w / 2.0 - 0.05)}]
    }
}

# draw a device, then flip and move it into place
# The kit's generators draw at the origin whatever the box, so every device is drawn there before any
# wiring exists and then moved as a selection.
proc place {device parameters x y mirror} {
    box values 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] $parameters]
    sky130::${device}_draw $parameters
    box values -12um -12um 12um 12um
    select area
    if {$mirror < 0} {sideways}
    move e [fmt $x]um
    move n [fmt $y]um
    select clear
}

# place a MIM by its capm's left edge and centre height
# The generator centres its met3 plate, with capm 0.73 um left of the centre and the bottom plate's contact on
# the right; mirrored, the contact is on the left.
proc place_mim {side capm_left y mirror} {
    set x [expr {$capm_left + $side / 2.0 + ($mirror > 0 ? 0.73 : -0.73)}]
    place sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $x $y $mirror
}

# columns, left half from the outer end, then the right half as its mirror image
# Bit 0's right column is the dummy, so main0 and dummy0 mirror each other.
set x $first_x
set left {}
foreach {bit pattern} $halves {
    foreach net $pattern {
        lappend left [list $x 1 $net $bit]
        set x [expr {$x + $pitch}]
    }
}
set main0_x [expr {$x - $pitch}]
set middle [expr {$main0_x + $slot / 2.0}]
set width [expr {2.0 * $middle}]
set columns $left
foreach column [lreverse $left] {
    lassign $column x m net bit
    if {$bit == 0} {set net B}
    lappend columns [list [expr {$width - $x}] -1 $net $bit]
}

# check the cells against their unit counts
foreach {bit count} $units {
    foreach net {A B} {
        set n [llength [lsearch -all -index 2 [lsearch -all -inline -index 3 $columns $bit] $net]]
        if {$n != $count} {
            error "steering: bit $bit has $n $net columns, not $count"
        }
    }
}
puts [format "steering: %d columns of %d fingers, pair %.2f um wide, middle at %.2f um" \
    [llength $columns] $unit_nf $width $middle]

# the extent of each half cell, and the tracks of each node, bottom to top
foreach column $columns {
    lassign $column x m net bit
    set side [expr {$x < $middle ? "left" : "right"}]
    lappend cell_x($bit,$side) $x
}
set k 0
foreach bit $mim_rows {
    foreach net {A B} {
        set track($net,$bit) $k
        incr k
    }
}
set tie_bottom [expr {$lvt_y + $lvt_ring + 0.415}]
proc track_y {net bit} {
    return [expr {$::tie_bottom + $::track($net,$bit) * $::track_pitch}]
}

# MIM rows in the middle: each row holds bootp to dummy (left), main to out (centre) and bootn to main (right)
# A MIM keeps 1.34 um of any other met3, so the rows sit between the gate tracks and vcas, 2.4 um of met3
# apart (1.2 um at least), and the side stacks keep 1.34 um from the centre one.
lassign $gate_high gate_high_bottom gate_high_top
lassign $vcas_line vcas_bottom vcas_top
set mim_low [expr {$gate_high_top + 1.14}]
set mim_high [expr {$vcas_bottom - 1.14}]
set row_gap 2.4
set total [expr {$row_gap * ([llength $mim_rows] - 1)}]
foreach bit $mim_rows {
    set total [expr {$total + [lindex $boot_side $bit] + 0.4}]
}
if {$total > $mim_high - $mim_low} {
    error "steering: the MIM rows need $total um, the middle has [expr {$mim_high - $mim_low}]"
}
set y [expr {$mim_low + ($mim_high - $mim_low - $total) / 2.0}]
foreach bit $mim_rows {
    set h [expr {[lindex $boot_side $bit] + 0.4}]
    set row_y($bit) [expr {$y + $h / 2.0}]
    set y [expr {$y + $h + $row_gap}]
}
set centre_shift -0.73
set capm_left $middle
for {set bit 0} {$bit < 4} {incr bit} {
    set reach [expr {[lindex $boot_side $bit] + [lindex $out_side $bit] / 2.0 + 2.27}]
    set capm_left [expr {min($capm_left, $middle - $reach)}]
}
# bottom plate vias of the side stacks on their outer side, and of the centre stack on its right
proc mim_via_x {where bit} {
    global capm_left middle width out_side centre_shift
    switch $where {
        left {return [list [expr {$capm_left - 1.1}] [expr {$capm_left - 0.2}]]}
        right {return [list [expr {$width - $capm_left + 0.2}] [expr {$width - $capm_left + 1.1}]]}
        centre {
            set right [expr {$middle + $centre_shift + [lindex $out_side $bit] / 2.0}]
            return [list [expr {$right + 0.2}] [expr {$right + 1.1}]]
        }
    }
}

# fan of the tie tracks at each side of the middle, clear of the columns and of the left stack's vias
set fan_start [expr {$main0_x + 3.0}]
set fan_end [expr {$capm_left - 1.4}]
if {$fan_start + 4 * 0.7 > $fan_end} {
    error "steering: the middle is too narrow for the fan of the tie tracks"
}

# place the devices
set lvt [list w $finger_w l $lvt_l nf $unit_nf guard 1 viagb 100 viagt 100]
set cascode [list w $finger_w l $cascode_l nf $unit_nf guard 1 viagb 100 viagt 100]
foreach column $columns {
    lassign $column x mirror net bit
    place sky130_fd_pr__nfet_01v8_lvt $lvt $x $lvt_y $mirror
    place sky130_fd_pr__nfet_g5v0d10v5 $cascode $x $cascode_y $mirror
}

# one keeper finger a unit, under the middle of each main and dummy pair, bit 0's under the MIMs
# Its gate is contacted at the top only, so its source can reach the ring below.
set keeper [list w $keeper_w l $keeper_l nf 1 guard 1 viagb 100 viagt 100 botc 0]
set keepers {}
foreach bit {3 2 1} {
    foreach side {left right} {
        set xs [lsort -real $cell_x($bit,$side)]
        for {set i 0} {$i < [llength $xs]} {incr i 2} {
            lappend keepers [list [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}] $bit]
        }
    }
}
lappend keepers [list $middle 0]
foreach item $keepers {
    lassign $item x bit
    place sky130_fd_pr__nfet_01v8 $keeper $x $keeper_y 1
}

# MIMs
foreach bit $mim_rows {
    set b [lindex $boot_side $bit]
    set o [lindex $out_side $bit]
    place_mim $b $capm_left $row_y($bit) -1
    place_mim $o [expr {$middle + $centre_shift - $o / 2.0}] $row_y($bit) 1
    place_mim $b [expr {$width - $capm_left - $b}] $row_y($bit) 1
}

# pre-bias cascode and sink in an annex right of the pair, in the cascode row
# The sink's lower ring sits on the cascode row's lower vss line.
set outline [expr {$width + 20.0}]
set prebias_x [expr {$width + 5.0}]
set sink_x [expr {$width + 11.5}]
set sink_y [expr {$cascode_y - $cascode_ring + $sink_finger_w / 2.0 + 0.785}]
place sky130_fd_pr__nfet_g5v0d10v5 [list w $prebias_finger_w l $cascode_l nf $prebias_nf \
    guard 1 viagb 100 viagt 100] $prebias_x $cascode_y 1
place sky130_fd_pr__nfet_01v8 [list w $sink_finger_w l $sink_l nf $sink_nf guard 1 viagb 100 viagt 100] \
    $sink_x $sink_y 1
puts "steering: placed [llength $columns] lvt and cascode columns, [llength $keepers] keepers,\
    [expr {3 * [llength $mim_rows]}] MIMs and the pre-bias cell"

# drop the outline that the generator leaves on the cell
property FIXED_BBOX {}

lassign $gate_low gate_low_bottom gate_low_top
lassign $bar bar_bottom bar_top
lassign $collector_low low_bottom low_top
lassign $collector_high high_bottom high_top
set tie_top [expr {$tie_bottom + (2 * [llength $mim_rows] - 1) * $track_pitch + $track_width}]
foreach {bit span} $join_y {
    set join_bottom($bit) [lindex $span 0]
    set join_top($bit) [lindex $span 1]
}

# the column's plate between the rows, over the tracks
set plate_bottom [expr {$lvt_y + 5.2}]
set plate_top [expr {$cascode_y - 5.2}]
set lvt_first [expr {-$unit_nf * $lvt_pitch / 2.0}]
set cascode_first [expr {-$unit_nf * $cascode_pitch / 2.0}]

foreach column $columns {
    lassign $column x m net bit
    set left [expr {$m > 0}]

    # pick the tracks of this column's nets
    # In the left half main takes the lower gate track and the upper collector. The right half is the
    # mirror image with main and dummy exchanged, so both nets get the same risers.
    set low_side [expr {($net eq "A") == $left}]
    if {$low_side} {
        set gate_track $gate_low
        set drain_track $collector_high
    } else {
        set gate_track $gate_high
        set drain_track $collector_low
    }

    # strap the lvt strips to plates, the sources in the lower half and the drains in the upper half
    # Each strip hands its current to met2 along half its length, so no met1 strip carries more than
    # one finger's share.
    strap_strips $x $m $lvt_first $lvt_pitch $lvt_strip $lvt_y 1

    # take the sources down to the tail bar and the drains up to the plate
    # The sources go down two risers of 1.6 um, 3.2 um for 2 mA. One riser over 3 um wide would make the
    # plate large metal, which Magic then flags where the straps join it (met2.3a).
    set edge [expr {-$lvt_first + 0.4}]
    set riser_bottom [expr {$bar_top - 2.0}]
    set lvt_plate_top [expr {$tie_bottom - 0.6}]
    urect m2 $x $m -$edge [expr {$lvt_y - 6.8}] $edge [expr {$lvt_y - $plate_inset}]
    foreach {u1 u2} {-1.75 -0.15 0.15 1.75} {
        urect m2 $x $m $u1 $riser_bottom $u2 [expr {$lvt_y - 6.8}]
        uvia via2 $x $m [expr {$u1 + 0.1}] [expr {$riser_bottom + 0.2}] [expr {$u2 - 0.1}] [expr {$bar_top - 0.2}]
    }
    urect m2 $x $m -$edge [expr {$lvt_y + $plate_inset}] $edge $lvt_plate_top
    uvia via2 $x $m [expr {0.2 - $edge}] [expr {$plate_bottom + 0.2}] [expr {$edge - 0.2}] [expr {$lvt_plate_top - 0.2}]

    # join the lvt gates and take them to their track
    foreach side {1 -1} last $lvt_pad_ends {
        set y [expr {$lvt_y + $side * $pad_row}]
        urect m1 $x $m -4.3 [expr {$y - 0.115}] $last [expr {$y + 0.115}]
        urect m1 $x $m -4.3 [expr {$y - 0.2}] -3.5 [expr {$y + 0.2}]
        uvia via1 $x $m -4.2 [expr {$y - 0.15}] -3.6 [expr {$y + 0.15}]
    }
    lassign $gate_track track_bottom track_top
    urect m2 $x $m -4.2 [expr {$track_bottom + 0.1}] -3.6 [expr {$lvt_y + $pad_row + 0.2}]
    uvia via2 $x $m -4.2 [expr {$track_bottom + 0.2}] -3.6 [expr {$track_top - 0.2}]

    # strap the cascode strips the same way, the sources below and the drains above
    strap_strips $x $m $cascode_first $cascode_pitch $cascode_strip $cascode_y -1

    # take the sources down to the plate and the drains up to their collector
    set edge [expr {-$cascode_first + 0.3}]
    set cascode_plate_bottom [expr {$tie_top + 0.6}]
    urect m2 $x $m -$edge $cascode_plate_bottom $edge [expr {$cascode_y - $plate_inset}]
    uvia via2 $x $m [expr {0.2 - $edge}] [expr {$cascode_plate_bottom + 0.15}] [expr {$edge - 0.2}] [expr {$plate_top - 0.2}]
    urect m2 $x $m -$edge [expr {$cascode_y + $plate_inset}] $edge [expr {$cascode_y + 6.8}]
    lassign $drain_track drain_bottom drain_top
    urect m2 $x $m -1.6 [expr {$cascode_y + 6.8}] 1.6 [expr {$drain_top - 0.2}]
    uvia via2 $x $m -1.4 [expr {$drain_bottom + 0.3}] 1.4 [expr {$drain_top - 0.3}]

    # join the cascode gates and take them to vcas
    foreach side {1 -1} {
        set y [expr {$cascode_y + $side * $pad_row}]
        urect m1 $x $m -6.0 [expr {$y - 0.115}] $cascode_pad_end [expr {$y + 0.115}]
        urect m1 $x $m -6.0 [expr {$y - 0.2}] -5.2 [expr {$y + 0.2}]
        uvia via1 $x $m -5.9 [expr {$y - 0.15}] -5.3 [expr {$y + 0.15}]
    }
    urect m2 $x $m -5.9 [expr {$cascode_y - $pad_row - 0.2}] -5.3 [expr {$vcas_top - 0.1}]
    uvia via2 $x $m -5.9 [expr {$vcas_bottom + 0.2}] -5.3 [expr {$vcas_top - 0.2}]

    # join the drains and sources between the rows on a plate, and tie it to its cell's track
    # Over the tracks the plate narrows to 2.4 um, for its 2 mA, so it covers less of the other cells' tracks.
    set y [track_y $net $bit]
    urect m3 $x $m -2.6 $plate_bottom 2.6 [expr {$tie_bottom - 0.3}]
    urect m3 $x $m -1.2 [expr {$tie_bottom - 0.3}] 1.2 [expr {$tie_top + 0.3}]
    urect m3 $x $m -2.6 [expr {$tie_top + 0.3}] 2.6 $plate_top
    uvia via2 $x $m -1.0 $y 1.0 [expr {$y + $track_width}]
}

# tie tracks: each from its outermost column through the fans to its row of MIMs and on
# Left of the fan a track runs at its place between the rows, in the middle at its MIM row's height,
# main 0.4 um under the row's centre and dummy 0.4 um over it. Tracks moving down take the fan's positions
# from the outside in, those moving up from the inside out, so none crosses another.
set down {}
set up {}
foreach bit $mim_rows {
    foreach net {A B} {
        set target($net,$bit) [expr {$row_y($bit) + ($net eq "A" ? -0.6 : 0.2)}]
        if {$target($net,$bit) < [track_y $net $bit]} {
            lappend down [list $net $bit]
        } else {
            set up [linsert $up 0 [list $net $bit]]
        }
    }
}
if {[llength $down] > 4 || [llength $up] > 4} {
    error "steering: the fan has four positions each way"
}
foreach group [list $down $up] {
    set i 0
    foreach item $group {
        lassign $item net bit
        set fan_x($net,$bit) [expr {$fan_start + 0.2 + $i * 0.7}]
        incr i
    }
}
foreach bit {0 1 2 3} {
    foreach net {A B} {
        if {$net eq "A"} {
            set wheres {centre right}
        } else {
            set wheres {left}
        }
        set x1 $width
        set x2 0.0
        foreach column $columns {
            lassign $column x m n b
            if {$n eq $net && $b == $bit} {
                set x1 [expr {min($x1, $x - 1.0)}]
                set x2 [expr {max($x2, $x + 1.0)}]
            }
        }
        foreach where $wheres {
            lassign [mim_via_x $where $bit] v1 v2
            set x1 [expr {min($x1, $v1)}]
            set x2 [expr {max($x2, $v2)}]
        }
        set yb [track_y $net $bit]
        set yr $target($net,$bit)
        set jog_left $fan_x($net,$bit)
        set jog_right [expr {$width - $jog_left}]
        set w $track_width
        set row_x1 [expr {max($x1, $jog_left - 0.2)}]
        set row_x2 [expr {min($x2, $jog_right + 0.2)}]
        if {$x1 < $jog_left - 0.2} {
            rect m2 $x1 $yb [expr {$jog_left + 0.2}] [expr {$yb + $w}]
            rect m2 [expr {$jog_left - 0.2}] [expr {min($yb, $yr)}] [expr {$jog_left + 0.2}] [expr {max($yb, $yr) + $w}]
        }
        rect m2 $row_x1 $yr $row_x2 [expr {$yr + $w}]
        if {$x2 > $jog_right + 0.2} {
            rect m2 [expr {$jog_right - 0.2}] [expr {min($yb, $yr)}] [expr {$jog_right + 0.2}] [expr {max($yb, $yr) + $w}]
            rect m2 [expr {$jog_right - 0.2}] $yb $x2 [expr {$yb + $w}]
        }
        foreach where $wheres {
            lassign [mim_via_x $where $bit] v1 v2
            via via2 $v1 $yr $v2 [expr {$yr + $w}]
        }
    }
}

# tail bars under each half cell, one height for all, 5.4 um for bit 3's 8 mA at its inner end
set bar_gap 1.0
foreach bit {3 2 1} {
    foreach side {left right} {
        set xs [lsort -real $cell_x($bit,$side)]
        set bar_x($bit,$side) [list [expr {[lindex $xs 0] - ($pitch - $bar_gap) / 2.0}] \
            [expr {[lindex $xs end] + ($pitch - $bar_gap) / 2.0}]]
    }
}
set bar_x(3,left) [list [expr {$first_x - 5.0}] [lindex $bar_x(3,left) 1]]
set bar_x(3,right) [list [lindex $bar_x(3,right) 0] [expr {$width - $first_x + 5.0}]]
set bar_x(0,left) [list [expr {$main0_x - ($pitch - $bar_gap) / 2.0}] [expr {$main0_x + ($pitch - $bar_gap) / 2.0}]]
set bar_x(0,right) [list [expr {$width - $main0_x - ($pitch - $bar_gap) / 2.0}] [expr {$width - $main0_x + ($pitch - $bar_gap) / 2.0}]]
foreach name [array names bar_x] {
    lassign $bar_x($name) x1 x2
    rect m3 $x1 $bar_bottom $x2 $bar_top
}
# bit 0's two bars joined across the middle by a strip for its 2 mA, like the other bits' joins
rect m3 [lindex $bar_x(0,left) 1] $bar_bottom [lindex $bar_x(0,right) 0] [expr {$bar_bottom + 1.4}]

# joins: from each half's inner end down to the join and across the middle
foreach {bit span} $join_y {
    set h [expr {$join_top($bit) - $join_bottom($bit)}]
    set inner_left [lindex $bar_x($bit,left) 1]
    set inner_right [lindex $bar_x($bit,right) 0]
    rect m3 [expr {$inner_left - $h}] $join_bottom($bit) [expr {$inner_right + $h}] $join_top($bit)
    rect m3 [expr {$inner_left - $h}] $join_bottom($bit) $inner_left $bar_top
    rect m3 $inner_right $join_bottom($bit) [expr {$inner_right + $h}] $bar_top
}

# tail feeds from the bottom edge
# Bit 3's feed enters its join on met3; the others climb on met4 over the lower joins to their own.
foreach {bit span} $feeds {
    lassign $span u1 u2
    set x1 [expr {$middle + $u1}]
    set x2 [expr {$middle + $u2}]
    set feed_x($bit) [list $x1 $x2]
    if {$bit == 3} {
        rect m3 $x1 0.0 $x2 $join_bottom(3)
        continue
    }
    if {$bit == 0} {
        set landing [list $bar_bottom [expr {$bar_bottom + 3.0}]]
    } else {
        set landing [list $join_bottom($bit) $join_top($bit)]
    }
    lassign $landing t1 t2
    rect m3 $x1 0.0 $x2 2.4
    rect m4 $x1 0.0 $x2 $t2
    via via3 [expr {$x1 + 0.1}] 0.3 [expr {$x2 - 0.1}] 2.2
    via via3 [expr {$x1 + 0.1}] [expr {$t1 + 0.2}] [expr {$x2 - 0.1}] [expr {$t2 - 0.2}]
}

# keepers: drain up to the cell's tail bar, source to the ring below, gate on the npre line
# The npre and vss lines run the row's whole length on met1, through the keepers' rings.
set npre_line [list [expr {$keeper_y + 0.215}] [expr {$keeper_y + 0.445}]]
set keeper_ring [expr {$keeper_y - 0.84}]
foreach item $keepers {
    lassign $item x bit
    rect m1 [expr {$x - 2.26}] [expr {$keeper_y - 0.955}] [expr {$x - 2.03}] [expr {$keeper_y - 0.365}]
    rect m1 [expr {$x + 2.02}] [expr {$keeper_y - 0.58}] [expr {$x + 2.28}] [expr {$keeper_y + 0.075}]
    rect m2 [expr {$x + 1.97}] [expr {$keeper_y - 0.58}] [expr {$x + 2.33}] [expr {$bar_bottom + 1.2}]
    via via1 [expr {$x + 2.02}] [expr {$keeper_y - 0.55}] [expr {$x + 2.28}] [expr {$keeper_y + 0.045}]
    via via2 [expr {$x + 2.0}] [expr {$bar_bottom + 0.2}] [expr {$x + 2.3}] [expr {$bar_bottom + 1.1}]
}
set line_start [expr {$first_x - 5.0}]
rect m1 $line_start [lindex $npre_line 0] [expr {$width + 15.8}] [lindex $npre_line 1]
rect m1 0.0 [expr {$keeper_ring - 0.115}] $width [expr {$keeper_ring + 0.115}]

# gate tracks, crossing in the middle
rect m3 3.0 $gate_low_bottom [expr {$middle + 1.0}] $gate_low_top
rect m3 [expr {$middle - 1.0}] $gate_low_bottom [expr {$middle + 1.0}] $gate_high_top
rect m3 [expr {$middle - 1.0}] $gate_high_bottom [expr {$width - 3.0}] $gate_high_top
rect m3 3.0 $gate_high_bottom [expr {$middle - 1.3}] $gate_high_top
rect m3 [expr {$middle + 1.3}] $gate_low_bottom [expr {$width - 3.0}] $gate_low_top
rect m2 [expr {$middle - 2.5}] $gate_low_bottom [expr {$middle + 2.5}] $gate_high_top
via via2 [expr {$middle - 2.5}] [expr {$gate_high_bottom + 0.2}] [expr {$middle - 1.6}] [expr {$gate_high_top - 0.2}]
via via2 [expr {$middle + 1.6}] [expr {$gate_low_bottom + 0.2}] [expr {$middle + 2.5}] [expr {$gate_low_top - 0.2}]

# take gp and gn down to the bottom edge
rect m3 3.0 0.0 9.0 $gate_low_top
rect m3 [expr {$width - 9.0}] 0.0 [expr {$width - 3.0}] $gate_low_top

# vcas line
rect m3 0.0 $vcas_bottom [expr {$prebias_x - 3.0}] $vcas_top

# collectors, crossing in the middle
# out crosses on an 11 um met3 jog and vld under it on a 24 um met2 hop, each for the 16 mA of a half.
set collector_start [expr {$first_x - 4.5}]
set jog 5.5
set hop 12.0
rect m3 2.0 $high_bottom [expr {$middle + $jog}] $high_top
rect m3 [expr {$middle - $jog}] $low_bottom [expr {$middle + $jog}] $high_top
rect m3 [expr {$middle - $jog}] $low_bottom [expr {$width - $collector_start}] $low_top
rect m3 $collector_start $low_bottom [expr {$middle - $jog - 0.4}] $low_top
rect m3 [expr {$middle + $jog + 0.4}] $high_bottom [expr {$width - 2.0}] $high_top
rect m2 [expr {$middle - $hop}] $low_bottom [expr {$middle + $hop}] $high_top
via via2 [expr {$middle - $hop}] [expr {$low_bottom + 0.3}] [expr {$middle - $jog - 0.8}] [expr {$low_top - 0.3}]
via via2 [expr {$middle + $jog + 0.8}] [expr {$high_bottom + 0.3}] [expr {$middle + $hop}] [expr {$high_top - 0.3}]

# out and vld bars on met4, joined to the collectors below them
rect m4 2.0 $high_bottom [expr {$middle - $jog - 0.4}] $high_top
rect m4 [expr {$middle + $jog + 0.4}] $high_bottom [expr {$width - 2.0}] $high_top
for {set x 4.0} {$x < $middle - $jog - 2.0} {set x [expr {$x + 10.0}]} {
    via via3 $x [expr {$high_bottom + 0.3}] [expr {$x + 1.0}] [expr {$high_top - 0.3}]
    via via3 [expr {$width - $x - 1.0}] [expr {$high_bottom + 0.3}] [expr {$width - $x}] [expr {$high_top - 0.3}]
}

# MIM top plates: bootp and bootn down mirrored met4 spines from the bottom edge, out up a spine to the jog
# Each spine crosses every top plate of its stack through its via3 cuts; read back from GDS, a top plate's
# contact starts inside the cuts.
set top_row [lindex $mim_rows end]
set bottom_row [lindex $mim_rows 0]
set spine_top [expr {$row_y($top_row) + [lindex $boot_side $top_row] / 2.0 - 0.3}]
set boot_spine [list [expr {$capm_left + 0.4}] [expr {$capm_left + 1.9}]]
lassign $boot_spine s1 s2
rect m4 $s1 0.0 $s2 $spine_top
rect m4 [expr {$width - $s2}] 0.0 [expr {$width - $s1}] $spine_top
set out_spine [list [expr {$middle - 1.4}] [expr {$middle - 0.2}]]
lassign $out_spine s1 s2
set spine_bottom [expr {$row_y($bottom_row) - [lindex $out_side $bottom_row] / 2.0 + 0.3}]
rect m4 $s1 $spine_bottom $s2 [expr {$low_bottom + 2.0}]
via via3 [expr {$s1 + 0.1}] [expr {$low_bottom + 0.3}] [expr {$s2 - 0.1}] [expr {$low_bottom + 1.8}]

# strap the pre-bias cascode, drains up to out and sources down to pre
set prebias_first [expr {$prebias_x - $prebias_nf * $cascode_pitch / 2.0}]
set prebias_edge [expr {$prebias_nf * $cascode_pitch / 2.0 + 0.15}]
set sink_pitch 0.79
set sink_first [expr {$sink_x - $sink_nf * $sink_pitch / 2.0}]
set sink_last [expr {$sink_first + $sink_nf * $sink_pitch}]
set prebias_pad_row [expr {$prebias_finger_w / 2.0 + 0.275}]
set prebias_ring [expr {$prebias_finger_w / 2.0 + 0.965}]
rect m2 [expr {$prebias_x - $prebias_edge}] [expr {$cascode_y + 0.8}] [expr {$prebias_x + $prebias_edge}] [expr {$cascode_y + 4.2}]
rect m2 [expr {$prebias_x - 1.2}] [expr {$cascode_y + 4.2}] [expr {$prebias_x + 1.2}] [expr {$low_top - 0.2}]
rect m3 [expr {$width - $collector_start}] $low_bottom [expr {$prebias_x + 1.4}] $low_top
for {set i 0} {$i <= $prebias_nf} {incr i} {
    set x [expr {$prebias_first + $i * $cascode_pitch}]
    set side [expr {$i % 2 ? -1 : 1}]
    rect m1 [expr {$x - $cascode_strip / 2}] [expr {$cascode_y - $prebias_finger_w / 2.0}] \
        [expr {$x + $cascode_strip / 2}] [expr {$cascode_y + $prebias_finger_w / 2.0}]
    via via1 [expr {$x - 0.13}] [expr {$cascode_y + $side * 1.0}] [expr {$x + 0.13}] [expr {$cascode_y + $side * 4.0}]
}
via via2 [expr {$prebias_x - 1.0}] [expr {$low_bottom + 0.3}] [expr {$prebias_x + 1.0}] [expr {$low_top - 0.3}]

# join the pre-bias cascode gates and take them to vcas
foreach side {1 -1} {
    set y [expr {$cascode_y + $side * $prebias_pad_row}]
    rect m1 [expr {$prebias_x - 3.9}] [expr {$y - 0.115}] [expr {$prebias_x + 1.02}] [expr {$y + 0.115}]
    rect m1 [expr {$prebias_x - 3.9}] [expr {$y - 0.2}] [expr {$prebias_x - 3.1}] [expr {$y + 0.2}]
    via via1 [expr {$prebias_x - 3.8}] [expr {$y - 0.15}] [expr {$prebias_x - 3.2}] [expr {$y + 0.15}]
}
rect m2 [expr {$prebias_x - 3.8}] [expr {$cascode_y - $prebias_pad_row - 0.2}] [expr {$prebias_x - 3.2}] [expr {$vcas_top - 0.1}]
via via2 [expr {$prebias_x - 3.8}] [expr {$vcas_bottom + 0.2}] [expr {$prebias_x - 3.2}] [expr {$vcas_top - 0.2}]

# strap the sink, drains to pre beside the cascode and sources to the annex's vss rail
# pre stays on met2 inside the cell's two devices, away from every gate track.
rect m2 [expr {$prebias_x - $prebias_edge}] [expr {$cascode_y - 4.2}] [expr {$sink_last - $sink_pitch + 0.15}] [expr {$sink_y - 0.8}]
rect m2 [expr {$sink_first - 0.15}] [expr {$sink_y + 0.8}] $outline [expr {$sink_y + 4.2}]
for {set i 0} {$i <= $sink_nf} {incr i} {
    set x [expr {$sink_first + $i * $sink_pitch}]
    set side [expr {$i % 2 ? -1 : 1}]
    rect m1 [expr {$x - $lvt_strip / 2}] [expr {$sink_y - $sink_finger_w / 2.0}] \
        [expr {$x + $lvt_strip / 2}] [expr {$sink_y + $sink_finger_w / 2.0}]
    via via1 [expr {$x - 0.13}] [expr {$sink_y + $side * 1.0}] [expr {$x + 0.13}] [expr {$sink_y + $side * 4.0}]
}

# join the sink gates and take them down the npre line to the keepers' line and the port
# A met2 pad sits under each via1 and via2 stack, for the cut's enclosure.
set npre_x [expr {$width + 15.4}]
set y [expr {$sink_y - $sink_finger_w / 2.0 - 0.275}]
set npre_port [list [expr {$keeper_y - 0.4}] [expr {$keeper_y + 0.4}]]
set npre_low [expr {([lindex $npre_line 0] + [lindex $npre_line 1]) / 2.0}]
rect m1 [expr {$sink_x - 2.3}] [expr {$y - 0.115}] [expr {$npre_x + 0.4}] [expr {$y + 0.115}]
foreach yy [list $y $npre_low] {
    rect m1 [expr {$npre_x - 0.4}] [expr {$yy - 0.25}] [expr {$npre_x + 0.4}] [expr {$yy + 0.25}]
    rect m2 [expr {$npre_x - 0.4}] [expr {$yy - 0.25}] [expr {$npre_x + 0.4}] [expr {$yy + 0.25}]
    via via1 [expr {$npre_x - 0.3}] [expr {$yy - 0.15}] [expr {$npre_x + 0.3}] [expr {$yy + 0.15}]
    via via2 [expr {$npre_x - 0.3}] [expr {$yy - 0.15}] [expr {$npre_x + 0.3}] [expr {$yy + 0.15}]
}
rect m3 [expr {$npre_x - 0.4}] [expr {$npre_low - 0.3}] [expr {$npre_x + 0.4}] [expr {$y + 0.3}]
rect m3 [expr {$npre_x - 0.4}] [lindex $npre_port 0] $outline [lindex $npre_port 1]

# tie the guard rings to vss at both side edges
# The lines stop short of the MIMs in the middle, since only met2 and above may run under a MIM.
set vss_lines [list [expr {$lvt_y - $lvt_ring}] [expr {$lvt_y + $lvt_ring}] \
    [expr {$cascode_y - $cascode_ring}] [expr {$cascode_y + $cascode_ring}]]
foreach y $vss_lines ring_end {1.985 1.985 3.015 3.015} {
    rect m1 0.0 [expr {$y - 0.115}] [expr {$main0_x + $ring_end}] [expr {$y + 0.115}]
    rect m1 [expr {$width - $main0_x - $ring_end}] [expr {$y - 0.115}] $width [expr {$y + 0.115}]
}
foreach y [concat $keeper_ring $vss_lines] {
    foreach x [list 0.0 [expr {$width - 2.0}]] {
        rect m1 $x [expr {$y - 0.3}] [expr {$x + 2.0}] [expr {$y + 0.3}]
        via via1 [expr {$x + 0.3}] [expr {$y - 0.2}] [expr {$x + 1.7}] [expr {$y + 0.2}]
    }
}
set vss_bottom [expr {$keeper_ring - 0.3}]
set vss_top [expr {[lindex $vss_lines 3] + 0.3}]
rect m2 0.0 $vss_bottom 2.0 $vss_top
rect m2 [expr {$width - 2.0}] $vss_bottom $width $vss_top

# tie the annex to its own vss rail at the right edge, which the core takes down to its vss bus
set sink_ring [expr {$sink_y - $sink_finger_w / 2.0 - 0.785}]
rect m1 $width [expr {$sink_ring - 0.115}] [expr {$sink_x + 2.9}] [expr {$sink_ring + 0.115}]
rect m1 [expr {$width - 2.0}] [expr {$cascode_y + $prebias_ring - 0.115}] $outline [expr {$cascode_y + $cascode_ring + 0.115}]
rect m2 [expr {$outline - 2.0}] 20.0 $outline $vss_top
set y [expr {$cascode_y + $prebias_ring}]
rect m1 [expr {$outline - 2.0}] [expr {$y - 0.3}] $outline [expr {$y + 0.3}]
via via1 [expr {$outline - 1.7}] [expr {$y - 0.2}] [expr {$outline - 0.3}] [expr {$y + 0.2}]

# paint the vias
foreach item $via_list {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}
puts "steering: painted [llength $via_list] via areas"

# label the ports in the schematic's order
set ports [list \
    gp m3 [list 3.0 0.0 9.0 1.0] \
    gn m3 [list [expr {$width - 9.0}] 0.0 [expr {$width - 3.0}] 1.0] \
    bootp m4 [list [lindex $boot_spine 0] 0.0 [lindex $boot_spine 1] 1.0] \
    bootn m4 [list [expr {$width - [lindex $boot_spine 1]}] 0.0 [expr {$width - [lindex $boot_spine 0]}] 1.0]]
foreach bit {0 1 2 3} {
    lassign $feed_x($bit) x1 x2
    lappend ports tail$bit m3 [list $x1 0.0 $x2 1.0]
}
lappend ports \
    out m4 [list 2.0 [expr {$high_top - 1.0}] [expr {$middle - $jog - 0.4}] $high_top] \
    vcas m3 [list 0.0 $vcas_bottom 1.0 $vcas_top] \
    vld m4 [list [expr {$middle + $jog + 0.4}] [expr {$high_top - 1.0}] [expr {$width - 2.0}] $high_top] \
    npre m3 [list [expr {$outline - 1.0}] [lindex $npre_port 0] $outline [lindex $npre_port 1]] \
    vss m2 [list 0.0 20.0 2.0 22.0]
set index 1
foreach {name layer area} $ports {
    lassign $area x1 y1 x2 y2
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c $layer
    port make $index
    incr index
}

# save the cell and its GDS
select top cell
units microns
puts "steering: bounding box [box values] um"
cd build/layout
save steering
gds write steering
cd ../..
puts "steering: wrote build/layout/steering.mag and build/layout/steering.gds"
quit -noprompt
