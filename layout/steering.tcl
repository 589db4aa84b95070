# Cruvel steering pair layout

# sizes of the schematic
set fingers 100
set finger_w 10
set lvt_l 0.15
set cascode_l 0.5
set prebias_nf 3
set sink_finger_w 9.5
set sink_l 0.5
set sink_nf 6
set keeper_w 0.9
set keeper_l 0.5
set mim_side 10
set neutral_side 12

# columns: fingers per column, pattern of one half, main is A
set column_nf 10
set half_pattern {A B B A A B B A A B}

# floorplan in um, origin at the lower left
# The end margins are kept at 8 um, so the gap between the two halves holds both neutralisation MIMs.
set width 400.0
set margin 8.0
set pitch 18.0
set tail_top 10.0
set gate_low {12.0 13.2}
set gate_high {15.6 16.8}
set lvt_y 23.5
set plate {30.0 35.2}
set tie_low {31.6 32.0}
set tie_high {33.0 33.4}
set cascode_y 42.0
set vcas_line {49.0 51.0}
set collector_low {52.0 58.0}
set collector_high {59.0 70.0}

# generator geometry at these sizes (lvt pitch stretched to an l of 0.185 um)
set lvt_pitch 0.48
set cascode_pitch 0.79
set pad_row 5.275
set lvt_pad_ends {2.305 1.825}
set cascode_pad_end 3.785

# strip widths and the distance from the row's centre to its plates
set lvt_strip 0.30
set cascode_strip 0.32

# annex right of the pair: pre-bias cascode and sink in the cascode row, MIM and keeper below them
# The sink's lower ring sits on the cascode row's lower vss line.
set outline 420.0
set prebias_x 405.0
set sink_x 411.5
set sink_y [expr {$cascode_y - 5.965 + $sink_finger_w / 2.0 + 0.785}]
set sink_pitch 0.79
set sink_pad_row [expr {$sink_finger_w / 2.0 + 0.275}]
set mim_x 406.9
set mim_y 24.0
set keeper_x 411.0
set keeper_y 6.0
set npre_x 415.4
set npre_port {12.0 12.8}
set plate_inset 4.5

# neutralisation MIMs side by side in the middle gap, at the lvt row, each centre this far from the middle
# Their height is set by the rules: 1.2 um of bottom plate and 1.34 um of MIM to the gate bar and the middle tie.
# Each MIM's bottom plate contact faces the middle, and bootp and bootn leave at the outer edges.
set neutral_offset 8.0
set neutral_y 24.2
set neutral_route {6.0 6.5}
set lvt_first [expr {-$column_nf * $lvt_pitch / 2.0}]
set cascode_first [expr {-$column_nf * $cascode_pitch / 2.0}]

puts "steering: $fingers fingers of $finger_w um per device in columns of $column_nf"
if {$fingers % (2 * $column_nf) || $column_nf % 2} {
    error "steering: the columns must split each device evenly, with even finger counts"
}
if {[llength $half_pattern] * $column_nf != $fingers} {
    error "steering: the half pattern must hold the fingers of one device"
}
if {[llength [lsearch -all $half_pattern A]] != [llength [lsearch -all $half_pattern B]]} {
    error "steering: each half needs as many main columns as dummy columns"
}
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

# paint in a column's own coordinate u, which points away from its gate riser
proc urect {layer centre mirror u1 y1 u2 y2} {
    rect $layer [expr {$centre + $mirror * $u1}] $y1 [expr {$centre + $mirror * $u2}] $y2
}

# draw a device, then flip and move it into place
# The kit's MOS generator draws at the origin whatever the box, so every device is drawn there
# before any wiring exists and then moved as a selection.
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

# column centres, mirrored about the middle
set middle [expr {$width / 2.0}]
set half [llength $half_pattern]
for {set c 0} {$c < $half} {incr c} {
    set x [expr {$margin + $pitch / 2.0 + $c * $pitch}]
    lappend columns [list $x 1 [lindex $half_pattern $c]]
}
for {set c [expr {$half - 1}]} {$c >= 0} {incr c -1} {
    set x [expr {$width - ($margin + $pitch / 2.0 + $c * $pitch)}]
    lappend columns [list $x -1 [lindex $half_pattern $c]]
}

# place the devices
set lvt [list w $finger_w l $lvt_l nf $column_nf guard 1 viagb 100 viagt 100]
set cascode [list w $finger_w l $cascode_l nf $column_nf guard 1 viagb 100 viagt 100]
foreach column $columns {
    lassign $column x mirror net
    place sky130_fd_pr__nfet_01v8_lvt $lvt $x $lvt_y $mirror
    place sky130_fd_pr__nfet_g5v0d10v5 $cascode $x $cascode_y $mirror
}
place sky130_fd_pr__nfet_g5v0d10v5 [list w $finger_w l $cascode_l nf $prebias_nf \
    guard 1 viagb 100 viagt 100] $prebias_x $cascode_y 1
place sky130_fd_pr__nfet_01v8 [list w $sink_finger_w l $sink_l nf $sink_nf guard 1 viagb 100 viagt 100] \
    $sink_x $sink_y 1
# The keeper's gate is contacted at the top only, so its source can reach the ring below.
place sky130_fd_pr__nfet_01v8 [list w $keeper_w l $keeper_l nf 1 guard 1 viagb 100 viagt 100 botc 0] \
    $keeper_x $keeper_y 1
place sky130_fd_pr__cap_mim_m3_1 [list w $mim_side l $mim_side] $mim_x $mim_y 1
set neutral [list w $neutral_side l $neutral_side]
place sky130_fd_pr__cap_mim_m3_1 $neutral [expr {$middle - $neutral_offset}] $neutral_y 1
place sky130_fd_pr__cap_mim_m3_1 $neutral [expr {$middle + $neutral_offset}] $neutral_y -1
puts "steering: placed [llength $columns] lvt and [llength $columns] cascode columns, the pre-bias cell, the keeper and three MIMs"

# drop the outline that the generator leaves on the cell
property FIXED_BBOX {}

lassign $gate_low gate_low_bottom gate_low_top
lassign $gate_high gate_high_bottom gate_high_top
lassign $plate plate_bottom plate_top
lassign $tie_low tie_low_bottom tie_low_top
lassign $tie_high tie_high_bottom tie_high_top
lassign $vcas_line vcas_bottom vcas_top
lassign $collector_low low_bottom low_top
lassign $collector_high high_bottom high_top

foreach column $columns {
    lassign $column x m net
    set left [expr {$m > 0}]

    # pick the tracks of this column's nets
    # In the left half main takes the lower gate and tie tracks and the upper collector. The right half
    # is the mirror image with main and dummy exchanged, so both nets get the same risers.
    set low_side [expr {($net eq "A") == $left}]
    if {$low_side} {
        set gate_track $gate_low
        set tie_track $tie_low
    } else {
        set gate_track $gate_high
        set tie_track $tie_high
    }
    if {$low_side} {
        set drain_track $collector_high
    } else {
        set drain_track $collector_low
    }

    # strap the lvt strips to plates, the sources in the lower half and the drains in the upper half
    # Each strip hands its current to met2 at mid-length, so no met1 strip carries more than one
    # finger's share.
    for {set i 0} {$i <= $column_nf} {incr i} {
        set u [expr {$lvt_first + $i * $lvt_pitch}]
        set side [expr {$i % 2 ? 1 : -1}]
        urect m1 $x $m [expr {$u - $lvt_strip / 2}] [expr {$lvt_y - 5.0}] [expr {$u + $lvt_strip / 2}] [expr {$lvt_y + 5.0}]
        urect m2 $x $m [expr {$u - $lvt_strip / 2}] [expr {$lvt_y + $side * 0.3}] [expr {$u + $lvt_strip / 2}] [expr {$lvt_y + $side * $plate_inset}]
        urect via1 $x $m [expr {$u - 0.13}] [expr {$lvt_y + $side * 0.35}] [expr {$u + 0.13}] [expr {$lvt_y + $side * 4.95}]
    }
    # take the sources down to the tail bar and the drains up to the plate
    # The riser is kept under 3 um wide. A wider one makes the plate large metal, and Magic then flags
    # the straps where they join it (met2.3a).
    set edge [expr {-$lvt_first + 0.4}]
    set riser_bottom [expr {$tail_top - 2.0}]
    set lvt_plate_top [expr {$tie_low_bottom - 0.3}]
    urect m2 $x $m -$edge [expr {$lvt_y - 6.5}] $edge [expr {$lvt_y - $plate_inset}]
    urect m2 $x $m -1.4 $riser_bottom 1.4 [expr {$lvt_y - 6.5}]
    urect via2 $x $m -1.2 [expr {$riser_bottom + 0.2}] 1.2 [expr {$tail_top - 0.2}]
    urect m2 $x $m -$edge [expr {$lvt_y + $plate_inset}] $edge $lvt_plate_top
    urect via2 $x $m [expr {0.2 - $edge}] [expr {$plate_bottom + 0.2}] [expr {$edge - 0.2}] [expr {$lvt_plate_top - 0.2}]

    # join the lvt gates and take them to their track
    foreach side {1 -1} last $lvt_pad_ends {
        set y [expr {$lvt_y + $side * $pad_row}]
        urect m1 $x $m -4.3 [expr {$y - 0.115}] $last [expr {$y + 0.115}]
        urect m1 $x $m -4.3 [expr {$y - 0.2}] -3.5 [expr {$y + 0.2}]
        urect via1 $x $m -4.2 [expr {$y - 0.15}] -3.6 [expr {$y + 0.15}]
    }
    lassign $gate_track track_bottom track_top
    urect m2 $x $m -4.2 [expr {$track_bottom + 0.1}] -3.6 [expr {$lvt_y + 5.5}]
    urect via2 $x $m -4.2 [expr {$track_bottom + 0.2}] -3.6 [expr {$track_top - 0.2}]

    # strap the cascode strips the same way, the sources below and the drains above
    for {set i 0} {$i <= $column_nf} {incr i} {
        set u [expr {$cascode_first + $i * $cascode_pitch}]
        set side [expr {$i % 2 ? -1 : 1}]
        urect m1 $x $m [expr {$u - $cascode_strip / 2}] [expr {$cascode_y - 5.0}] [expr {$u + $cascode_strip / 2}] [expr {$cascode_y + 5.0}]
        urect m2 $x $m [expr {$u - $cascode_strip / 2}] [expr {$cascode_y + $side * 0.3}] [expr {$u + $cascode_strip / 2}] [expr {$cascode_y + $side * $plate_inset}]
        urect via1 $x $m [expr {$u - 0.13}] [expr {$cascode_y + $side * 0.35}] [expr {$u + 0.13}] [expr {$cascode_y + $side * 4.95}]
    }

    # take the sources down to the plate and the drains up to their collector
    set edge [expr {-$cascode_first + 0.3}]
    set cascode_plate_bottom [expr {$tie_high_top + 0.3}]
    urect m2 $x $m -$edge $cascode_plate_bottom $edge [expr {$cascode_y - $plate_inset}]
    urect via2 $x $m [expr {0.2 - $edge}] [expr {$cascode_plate_bottom + 0.15}] [expr {$edge - 0.2}] [expr {$plate_top - 0.2}]
    urect m2 $x $m -$edge [expr {$cascode_y + $plate_inset}] $edge [expr {$cascode_y + 6.5}]
    lassign $drain_track drain_bottom drain_top
    urect m2 $x $m -1.4 [expr {$cascode_y + 6.5}] 1.4 [expr {$drain_top - 0.2}]
    urect via2 $x $m -1.2 [expr {$drain_bottom + 0.3}] 1.2 [expr {$drain_top - 0.3}]

    # join the cascode gates and take them to vcas
    foreach side {1 -1} {
        set y [expr {$cascode_y + $side * $pad_row}]
        urect m1 $x $m -6.0 [expr {$y - 0.115}] $cascode_pad_end [expr {$y + 0.115}]
        urect m1 $x $m -6.0 [expr {$y - 0.2}] -5.2 [expr {$y + 0.2}]
        urect via1 $x $m -5.9 [expr {$y - 0.15}] -5.3 [expr {$y + 0.15}]
    }
    urect m2 $x $m -5.9 [expr {$cascode_y - 5.5}] -5.3 [expr {$vcas_top - 0.1}]
    urect via2 $x $m -5.9 [expr {$vcas_bottom + 0.2}] -5.3 [expr {$vcas_top - 0.2}]

    # join the drains and sources between the rows on a plate, and tie it to its net
    lassign $tie_track tie_bottom tie_top
    urect m3 $x $m -4.1 $plate_bottom 4.1 $plate_top
    urect via2 $x $m -1.0 $tie_bottom 1.0 $tie_top
}

# tail bar
rect m3 12.0 0.0 [expr {$width - 12.0}] $tail_top

# gate tracks, crossing in the middle
rect m3 3.0 $gate_low_bottom [expr {$middle + 1.0}] $gate_low_top
rect m3 [expr {$middle - 1.0}] $gate_low_bottom [expr {$middle + 1.0}] $gate_high_top
rect m3 [expr {$middle - 1.0}] $gate_high_bottom [expr {$width - 3.0}] $gate_high_top
rect m3 3.0 $gate_high_bottom [expr {$middle - 1.3}] $gate_high_top
rect m3 [expr {$middle + 1.3}] $gate_low_bottom [expr {$width - 3.0}] $gate_low_top
rect m2 [expr {$middle - 2.5}] $gate_low_bottom [expr {$middle + 2.5}] $gate_high_top
rect via2 [expr {$middle - 2.5}] [expr {$gate_high_bottom + 0.2}] [expr {$middle - 1.6}] [expr {$gate_high_top - 0.2}]
rect via2 [expr {$middle + 1.6}] [expr {$gate_low_bottom + 0.2}] [expr {$middle + 2.5}] [expr {$gate_low_top - 0.2}]

# take gp and gn down to the bottom edge
rect m3 3.0 0.0 9.0 $gate_low_top
rect m3 [expr {$width - 9.0}] 0.0 [expr {$width - 3.0}] $gate_low_top

# ties, crossing in the middle
set tie_start [expr {$margin + $pitch / 2.0 - 4.5}]
set tie_end [expr {$width - $tie_start}]
rect m2 $tie_start $tie_low_bottom [expr {$middle + 0.3}] $tie_low_top
rect m2 [expr {$middle - 0.3}] $tie_low_bottom [expr {$middle + 0.3}] $tie_high_top
rect m2 [expr {$middle - 0.3}] $tie_high_bottom $tie_end $tie_high_top
rect m2 $tie_start $tie_high_bottom [expr {$middle - 0.6}] $tie_high_top
rect m2 [expr {$middle + 0.6}] $tie_low_bottom $tie_end $tie_low_top
rect m3 [expr {$middle - 1.3}] $tie_low_bottom [expr {$middle + 1.3}] $tie_high_top
rect via2 [expr {$middle - 1.3}] $tie_high_bottom [expr {$middle - 0.7}] $tie_high_top
rect via2 [expr {$middle + 0.7}] $tie_low_bottom [expr {$middle + 1.3}] $tie_low_top

# vcas line
rect m3 0.0 $vcas_bottom [expr {$prebias_x - 3.0}] $vcas_top

# collectors, crossing in the middle
# The vld hop on met2 carries half of the dummy current, so it is drawn 16 um wide.
set collector_start [expr {$margin + $pitch / 2.0 - 4.5}]
rect m3 2.0 $high_bottom [expr {$middle + 3.0}] $high_top
rect m3 [expr {$middle - 3.0}] $low_bottom [expr {$middle + 3.0}] $high_top
rect m3 [expr {$middle - 3.0}] $low_bottom [expr {$width - $collector_start}] $low_top
rect m3 $collector_start $low_bottom [expr {$middle - 3.4}] $low_top
rect m3 [expr {$middle + 3.4}] $high_bottom [expr {$width - 2.0}] $high_top
rect m2 [expr {$middle - 8.0}] $low_bottom [expr {$middle + 8.0}] $high_top
rect via2 [expr {$middle - 8.0}] [expr {$low_bottom + 0.3}] [expr {$middle - 3.8}] [expr {$low_top - 0.3}]
rect via2 [expr {$middle + 3.8}] [expr {$high_bottom + 0.3}] [expr {$middle + 8.0}] [expr {$high_top - 0.3}]

# out and vld bars on met4
rect m4 2.0 $high_bottom [expr {$middle - 3.4}] $high_top
rect m4 [expr {$middle + 3.4}] $high_bottom [expr {$width - 2.0}] $high_top

# join the bars to the collectors below them
for {set x 4.0} {$x < $middle - 6.0} {set x [expr {$x + 10.0}]} {
    rect via3 $x [expr {$high_bottom + 0.3}] [expr {$x + 1.0}] [expr {$high_top - 0.3}]
    rect via3 [expr {$width - $x - 1.0}] [expr {$high_bottom + 0.3}] [expr {$width - $x}] [expr {$high_top - 0.3}]
}

# strap the pre-bias cascode, drains up to out and sources down to pre
# Every via here is painted after the metal around it, which would otherwise hide its cut.
set prebias_first [expr {$prebias_x - $prebias_nf * $cascode_pitch / 2.0}]
set prebias_edge [expr {$prebias_nf * $cascode_pitch / 2.0 + 0.15}]
set sink_first [expr {$sink_x - $sink_nf * $sink_pitch / 2.0}]
set sink_last [expr {$sink_first + $sink_nf * $sink_pitch}]
rect m2 [expr {$prebias_x - $prebias_edge}] [expr {$cascode_y + 0.8}] [expr {$prebias_x + $prebias_edge}] [expr {$cascode_y + 4.2}]
rect m2 [expr {$prebias_x - 1.2}] [expr {$cascode_y + 4.2}] [expr {$prebias_x + 1.2}] [expr {$low_top - 0.2}]
rect m3 [expr {$width - $collector_start}] $low_bottom [expr {$prebias_x + 1.4}] $low_top
for {set i 0} {$i <= $prebias_nf} {incr i} {
    set x [expr {$prebias_first + $i * $cascode_pitch}]
    set side [expr {$i % 2 ? -1 : 1}]
    rect m1 [expr {$x - $cascode_strip / 2}] [expr {$cascode_y - 5.0}] [expr {$x + $cascode_strip / 2}] [expr {$cascode_y + 5.0}]
    rect via1 [expr {$x - 0.13}] [expr {$cascode_y + $side * 1.0}] [expr {$x + 0.13}] [expr {$cascode_y + $side * 4.0}]
}
rect via2 [expr {$prebias_x - 1.0}] [expr {$low_bottom + 0.3}] [expr {$prebias_x + 1.0}] [expr {$low_top - 0.3}]

# join the pre-bias cascode gates and take them to vcas
foreach side {1 -1} {
    set y [expr {$cascode_y + $side * $pad_row}]
    rect m1 [expr {$prebias_x - 3.9}] [expr {$y - 0.115}] [expr {$prebias_x + 1.02}] [expr {$y + 0.115}]
    rect m1 [expr {$prebias_x - 3.9}] [expr {$y - 0.2}] [expr {$prebias_x - 3.1}] [expr {$y + 0.2}]
    rect via1 [expr {$prebias_x - 3.8}] [expr {$y - 0.15}] [expr {$prebias_x - 3.2}] [expr {$y + 0.15}]
}
rect m2 [expr {$prebias_x - 3.8}] [expr {$cascode_y - 5.5}] [expr {$prebias_x - 3.2}] [expr {$vcas_top - 0.1}]
rect via2 [expr {$prebias_x - 3.8}] [expr {$vcas_bottom + 0.2}] [expr {$prebias_x - 3.2}] [expr {$vcas_top - 0.2}]

# strap the sink, drains to pre beside the cascode and sources to the annex's vss rail
# pre stays on met2 inside the cell's two devices, away from every gate track.
rect m2 [expr {$prebias_x - $prebias_edge}] [expr {$cascode_y - 4.2}] [expr {$sink_last - $sink_pitch + 0.15}] [expr {$sink_y - 0.8}]
rect m2 [expr {$sink_first - 0.15}] [expr {$sink_y + 0.8}] $outline [expr {$sink_y + 4.2}]
for {set i 0} {$i <= $sink_nf} {incr i} {
    set x [expr {$sink_first + $i * $sink_pitch}]
    set side [expr {$i % 2 ? -1 : 1}]
    rect m1 [expr {$x - $lvt_strip / 2}] [expr {$sink_y - $sink_finger_w / 2.0}] \
        [expr {$x + $lvt_strip / 2}] [expr {$sink_y + $sink_finger_w / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$sink_y + $side * 1.0}] [expr {$x + 0.13}] [expr {$sink_y + $side * 4.0}]
}

# join the sink gates and take them down the npre line to the keeper and the port
set y [expr {$sink_y - $sink_pad_row}]
set keeper_gate [expr {$keeper_y + 0.57}]
rect m1 [expr {$sink_x - 2.3}] [expr {$y - 0.115}] [expr {$npre_x + 0.4}] [expr {$y + 0.115}]
rect m1 [expr {$npre_x - 0.4}] [expr {$y - 0.25}] [expr {$npre_x + 0.4}] [expr {$y + 0.25}]
rect m2 [expr {$npre_x - 0.4}] [expr {$y - 0.25}] [expr {$npre_x + 0.4}] [expr {$y + 0.25}]
rect m3 [expr {$npre_x - 0.4}] [expr {$keeper_gate - 0.3}] [expr {$npre_x + 0.4}] [expr {$y + 0.3}]
rect m3 [expr {$npre_x - 0.4}] [lindex $npre_port 0] $outline [lindex $npre_port 1]
rect via1 [expr {$npre_x - 0.3}] [expr {$y - 0.15}] [expr {$npre_x + 0.3}] [expr {$y + 0.15}]
rect via2 [expr {$npre_x - 0.3}] [expr {$y - 0.15}] [expr {$npre_x + 0.3}] [expr {$y + 0.15}]

# keeper: drain along to the tail bar, source down to its ring, gate to the npre line
# The drain runs on met2 under gn's drop, since gn holds the met3 corner beside the tail bar.
set y $keeper_gate
set tail_hop [expr {$width - 14.0}]
rect m1 [expr {$keeper_x - 0.545}] [expr {$keeper_y - 0.605}] [expr {$keeper_x - 0.245}] [expr {$keeper_y + 0.295}]
rect m1 [expr {$keeper_x + 0.28}] [expr {$keeper_y - 0.97}] [expr {$keeper_x + 0.51}] [expr {$keeper_y - 0.6}]
rect m2 $tail_hop [expr {$keeper_y - 0.55}] [expr {$keeper_x - 0.265}] [expr {$keeper_y + 0.24}]
rect m1 [expr {$keeper_x - 0.23}] [expr {$y - 0.115}] [expr {$npre_x + 0.4}] [expr {$y + 0.115}]
rect m1 [expr {$npre_x - 0.4}] [expr {$y - 0.25}] [expr {$npre_x + 0.4}] [expr {$y + 0.25}]
rect m2 [expr {$npre_x - 0.4}] [expr {$y - 0.25}] [expr {$npre_x + 0.4}] [expr {$y + 0.25}]
rect via1 [expr {$keeper_x - 0.525}] [expr {$keeper_y - 0.55}] [expr {$keeper_x - 0.265}] [expr {$keeper_y + 0.24}]
rect via2 [expr {$tail_hop + 0.2}] [expr {$keeper_y - 0.5}] [expr {$tail_hop + 1.8}] [expr {$keeper_y + 0.19}]
rect via1 [expr {$npre_x - 0.3}] [expr {$y - 0.15}] [expr {$npre_x + 0.3}] [expr {$y + 0.15}]
rect via2 [expr {$npre_x - 0.3}] [expr {$y - 0.15}] [expr {$npre_x + 0.3}] [expr {$y + 0.15}]

# MIM: main from the last main column's plate to the bottom plate, top plate up to out
rect m3 [expr {$width - $margin - $pitch / 2.0 + 4.0}] [expr {$mim_y + 5.05}] [expr {$mim_x + 5.9}] [expr {$plate_bottom + 3.5}]
rect m4 [expr {$prebias_x - 3.5}] [expr {$mim_y + 4.0}] [expr {$prebias_x - 1.7}] [expr {$low_top - 0.2}]
rect via3 [expr {$prebias_x - 3.3}] [expr {$low_bottom + 0.3}] [expr {$prebias_x - 1.9}] [expr {$low_top - 0.3}]

# neutralisation MIMs: bottom plates over the low tie onto the high tie, top plates down to bootp and bootn
# In the left half the high tie is dummy and in the right half main, so both plates meet their node alike.
# The top plate routes run 4 um into the plate: read back from GDS, its contact starts inside the via3 cuts.
lassign $neutral_route route_inner route_outer
foreach side {-1 1} {
    set centre [expr {$middle + $side * $neutral_offset}]
    rect m3 [expr {$centre - 1.0}] [expr {$neutral_y + $neutral_side / 2.0}] [expr {$centre + 1.0}] $tie_high_top
    rect via2 [expr {$centre - 1.0}] $tie_high_bottom [expr {$centre + 1.0}] $tie_high_top
    rect m4 [expr {$centre + $side * $route_inner}] 0.0 [expr {$centre + $side * $route_outer}] [expr {$neutral_y - 2.0}]
}

# tie the guard rings to vss at both side edges
set vss_lines [list [expr {$lvt_y - 5.785}] [expr {$lvt_y + 5.785}] \
    [expr {$cascode_y - 5.965}] [expr {$cascode_y + 5.965}]]
# The lvt row's upper line breaks under the neutralisation MIMs, whose rings stay tied by their lower line.
set neutral_clear [expr {$neutral_offset + $neutral_side / 2.0 + 1.5}]
foreach y $vss_lines {
    if {$y == [lindex $vss_lines 1]} {
        rect m1 0.0 [expr {$y - 0.115}] [expr {$middle - $neutral_clear}] [expr {$y + 0.115}]
        rect m1 [expr {$middle + $neutral_clear}] [expr {$y - 0.115}] $width [expr {$y + 0.115}]
    } else {
        rect m1 0.0 [expr {$y - 0.115}] $width [expr {$y + 0.115}]
    }
    foreach x [list 0.0 [expr {$width - 2.0}]] {
        rect m1 $x [expr {$y - 0.3}] [expr {$x + 2.0}] [expr {$y + 0.3}]
        rect via1 [expr {$x + 0.3}] [expr {$y - 0.2}] [expr {$x + 1.7}] [expr {$y + 0.2}]
    }
}
set vss_bottom [expr {[lindex $vss_lines 0] - 0.3}]
set vss_top [expr {[lindex $vss_lines 3] + 0.3}]
rect m2 0.0 $vss_bottom 2.0 $vss_top
rect m2 [expr {$width - 2.0}] $vss_bottom $width $vss_top

# tie the annex to its own vss rail at the right edge, which the core takes down to its vss bus
# The lvt row's lines stop at the pair, since only met2 and above may run under the MIM.
set sink_ring [expr {$sink_y - $sink_finger_w / 2.0 - 0.785}]
set keeper_ring [expr {$keeper_y - 1.08}]
rect m1 $width [expr {$sink_ring - 0.115}] [expr {$sink_x + 2.9}] [expr {$sink_ring + 0.115}]
rect m1 $width [expr {$cascode_y + 5.85}] $outline [expr {$cascode_y + 6.08}]
rect m1 [expr {$keeper_x + 0.9}] [expr {$keeper_ring - 0.115}] $outline [expr {$keeper_ring + 0.115}]
rect m2 [expr {$outline - 2.0}] [expr {$keeper_ring - 0.3}] $outline $vss_top
foreach y [list $keeper_ring [expr {$cascode_y + 5.965}]] {
    rect m1 [expr {$outline - 2.0}] [expr {$y - 0.3}] $outline [expr {$y + 0.3}]
    rect via1 [expr {$outline - 1.7}] [expr {$y - 0.2}] [expr {$outline - 0.3}] [expr {$y + 0.2}]
}

# label the ports in the schematic's order
set ports [list \
    gp m3 [list 3.0 0.0 9.0 1.0] \
    gn m3 [list [expr {$width - 9.0}] 0.0 [expr {$width - 3.0}] 1.0] \
    bootp m4 [list [expr {$middle - $neutral_offset - $route_outer}] 0.0 [expr {$middle - $neutral_offset - $route_inner}] 1.0] \
    bootn m4 [list [expr {$middle + $neutral_offset + $route_inner}] 0.0 [expr {$middle + $neutral_offset + $route_outer}] 1.0] \
    tail m3 [list [expr {$middle - 10.0}] 0.0 [expr {$middle + 10.0}] 1.0] \
    out m4 [list 2.0 [expr {$high_top - 1.0}] [expr {$middle - 3.4}] $high_top] \
    vcas m3 [list 0.0 $vcas_bottom 1.0 $vcas_top] \
    vld m4 [list [expr {$middle + 3.4}] [expr {$high_top - 1.0}] [expr {$width - 2.0}] $high_top] \
    npre m3 [list [expr {$outline - 1.0}] [lindex $npre_port 0] $outline [lindex $npre_port 1]] \
    vss m2 [list 0.0 20.0 2.0 22.0]]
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
