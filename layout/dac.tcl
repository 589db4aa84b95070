# Cruvel DAC layout

# sizes of the schematic
set unit_w 240
set unit_l 1
set unit_nf 24
set master_w 60
set master_nf 6

# common-centroid grid, top row first, M the vdac master
set grid {
    {3 2 1 3}
    {0 3 3 2}
    {2 3 3 M}
    {3 1 2 3}
}

# drawing choices
set dummy_w 2
set channel 5.0
set stub_offset 2.0
set off 1000.0

# group tails: each column carries a met3 stripe for each bit it holds, 1.4 um for one unit's 2 mA and 2.8 um
# for two, offset in x from the column's centre, with the column's units in that bit
# Col 1's stripes keep left and col 2's right of the ports, which leave the top edge about the middle.
set stripes {
    0 {3 -3.4 -0.6 0 0.0 1.4 2 2.0 3.4}
    1 {2 -3.4 -2.0 3 -1.4 1.4 1 2.0 3.4}
    2 {1 -2.7 -1.3 3 -0.7 2.1 2 2.7 4.1}
    3 {3 -2.1 0.7 2 1.3 2.7}
}
# above the array each group's stripes meet on a met4 bar, bit 3's lowest and bit 0's highest, and a met3
# riser from each bar leaves the top edge where the steering cell's feed of that bit enters, each at 1.5 mA
# per um: bar heights (8, 6, 2 and 2 mA at most) and port spans from the middle. Bit 0's port is left of
# col 1 and bit 2's right of col 2's stripes, so neither crosses another group's bar.
set group_bars {3 5.4 2 4.0 1 1.4 0 1.4}
set group_ports {0 {-25.0 -23.6} 3 {-8.6 2.1} 1 {5.8 8.6} 2 {21.0 26.4}}

load dac -force
puts "dac: unit $unit_w/$unit_l um in $unit_nf fingers, master $master_w/$unit_l um in $master_nf fingers"
file mkdir build/layout

# check that the master fits a unit outline
set finger_w [expr {double($unit_w) / $unit_nf}]
if {abs(double($master_w) / $master_nf - $finger_w) > 1e-6} {
    error "dac: the master's finger width must equal the unit's ($finger_w um)"
}
if {$master_nf % 2 || ($unit_nf - $master_nf) % 2 || $unit_nf % 2} {
    error "dac: unit and master need even finger counts"
}
if {$unit_l < 0.26} {
    error "dac: the finger pitch below assumes l of 0.26 um or more"
}

# derive the generator's geometry
# The offsets are those of the kit's MOS generator at l 0.26 um and above.
set pitch [expr {$unit_l + 0.29}]
set half_span [expr {$unit_nf * $pitch / 2.0}]
set ring_x [expr {$half_span + 0.57}]
set ring_xd [expr {$pitch + 0.57}]
set ring_y [expr {$finger_w / 2.0 + 0.785}]
set ring_yd [expr {$dummy_w / 2.0 + 0.785}]
set pad_half [expr {$unit_l / 2.0 - 0.02}]
set master_first [expr {($unit_nf - $master_nf) / 2}]

# place the columns
set xa 6.0
set xd_left [expr {$xa + $ring_xd}]
for {set c 0} {$c < 4} {incr c} {
    set col($c) [expr {$xa + 2 * $ring_xd + (2 * $c + 1) * $ring_x}]
}
set xd_right [expr {$col(3) + $ring_x + $ring_xd}]
set xb [expr {$xd_right + $ring_xd}]
for {set k 0} {$k < 4} {incr k} {
    set bus_left($k) [expr {$xa - 1.2 - $k}]
    set bus_right($k) [expr {$xb + 1.2 + $k}]
}
set x_vdd [expr {$xb + 1.4}]
set x_vdac [expr {$xb + 5.4}]
set x_master [expr {$xb + 7.4}]
set width [expr {$xb + 8.6}]

# place the rows
set y_vdd_rail {3.0 4.0}
set y_vss_rail {5.0 6.0}
set y_switch 12.5
for {set k 0} {$k < 4} {incr k} {
    set gate_line($k) [expr {20.5 + 0.8 * $k}]
}
set y_dummy_bottom [expr {24.5 + $ring_yd}]
set row_pitch [expr {2 * $ring_y + $channel}]
set row(3) [expr {$y_dummy_bottom + $ring_yd + $channel + $ring_y}]
for {set r 2} {$r >= 0} {incr r -1} {
    set row($r) [expr {$row([expr {$r + 1}]) + $row_pitch}]
}
set y_dummy_top [expr {$row(0) + $ring_y + $channel + $ring_yd}]
set y_tail [expr {$y_dummy_top + $ring_yd + 0.6}]
set y [expr {$y_tail + 0.5}]
foreach {bit h} $group_bars {
    set group_y($bit) [list $y [expr {$y + $h}]]
    set y [expr {$y + $h + 1.0}]
}
set height $y
set y_sheet [expr {$row(3) - 2.8}]

# channel i runs above row i, channel 4 above the bottom dummy row
for {set i 0} {$i < 4} {incr i} {
    set channel_floor($i) [expr {$row($i) + $ring_y}]
}
set channel_floor(4) [expr {$y_dummy_bottom + $ring_yd}]

proc grid_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    set o $::off
    box values [grid_um [expr {$x1 + $o}]]um [grid_um [expr {$y1 + $o}]]um \
        [grid_um [expr {$x2 + $o}]]um [grid_um [expr {$y2 + $o}]]um
}

proc rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Vias are painted after all metal, because metal painted later over a via would hide its cut.
set via_list {}
proc via {type x1 y1 x2 y2} {
    lappend ::via_list [list $type [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc via1_at {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The kit's MOS generator ignores the box and draws at the origin, so each device is drawn
# there and then moved into place, with the whole cell offset until the end to keep the origin clear.
proc device {name x y params} {
    box values 0 0 0 0
    sky130::${name}_draw [dict merge [sky130::${name}_defaults] $params]
    box values -40um -40um 40um 40um
    select area
    move e [grid_um [expr {$x + $::off}]]um
    move n [grid_um [expr {$y + $::off}]]um
    select clear
}

proc strip_x {xc k nf} {
    return [expr {$xc + ($k - $nf / 2.0) * $::pitch}]
}

proc finger_x {xc k nf} {
    return [expr {$xc + ($k + 0.5 - $nf / 2.0) * $::pitch}]
}

proc track_y {i net} {
    set slot [dict get {3 0 2 1 1 2 0 3 vdac 4} $net]
    return [expr {$::channel_floor($i) + $::channel / 2.0 + 1.6 - 0.8 * $slot}]
}

# bar heights about a row's centre
proc bar_y {which} {
    set h [expr {$::finger_w / 2.0}]
    switch $which {
        top {return [list 1.3 [expr {$h - 0.15}]]}
        tail {return {-0.9 0.9}}
        bottom {return [list [expr {0.15 - $h}] -1.3]}
    }
}

# widen the strips for via1
proc widen_strips {xc yc nf w} {
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $xc $k $nf]
        rect metal1 [expr {$x - 0.13}] [expr {$yc - $w / 2.0}] [expr {$x + 0.13}] [expr {$yc + $w / 2.0}]
    }
}

proc strip_vias {xc yc nf strips which} {
    lassign [bar_y $which] y1 y2
    foreach k $strips {
        set x [strip_x $xc $k $nf]
        via via1 [expr {$x - 0.13}] [expr {$yc + $y1 + 0.1}] [expr {$x + 0.13}] [expr {$yc + $y2 - 0.1}]
    }
}

# tie a dummy's strips and gates to its ring
proc short_dummy {xc yc nf w} {
    set x1 [expr {[strip_x $xc 0 $nf] - 0.13}]
    set x2 [expr {[strip_x $xc $nf $nf] + 0.13}]
    foreach side {1 -1} {
        rect metal1 $x1 [expr {$yc + $side * ($w / 2.0 - 0.1)}] $x2 [expr {$yc + $side * ($w / 2.0 + 0.9)}]
    }
}

proc gate_bar {xc yc first last side} {
    set h [expr {$::finger_w / 2.0}]
    set x1 [expr {[finger_x $xc $first $::unit_nf] - $::pad_half}]
    set x2 [expr {[finger_x $xc $last $::unit_nf] + $::pad_half}]
    rect metal1 $x1 [expr {$yc + $side * ($h + 0.16)}] $x2 [expr {$yc + $side * ($h + 0.5)}]
}

proc gate_stub {x yc side track} {
    set h [expr {$::finger_w / 2.0}]
    rect metal1 [expr {$x - 0.2}] [expr {$yc + $side * ($h + 0.3)}] [expr {$x + 0.2}] [expr {$track + $side * 0.2}]
    via1_at $x $track
}

# draw the array devices
puts "dac: drawing the array"
set unit_params [dict create w $finger_w l $unit_l nf $unit_nf]
set dummy_column [dict create w $finger_w l $unit_l nf 2 viagt 100 viagb 100]
set dummy_row [dict create w $dummy_w l $unit_l nf $unit_nf viagt 100 viagb 100]
set dummy_corner [dict create w $dummy_w l $unit_l nf 2 viagt 100 viagb 100]
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        device sky130_fd_pr__nfet_01v8 $col($c) $row($r) $unit_params
    }
    device sky130_fd_pr__nfet_01v8 $xd_left $row($r) $dummy_column
    device sky130_fd_pr__nfet_01v8 $xd_right $row($r) $dummy_column
}
foreach y [list $y_dummy_top $y_dummy_bottom] {
    for {set c 0} {$c < 4} {incr c} {
        device sky130_fd_pr__nfet_01v8 $col($c) $y $dummy_row
    }
    device sky130_fd_pr__nfet_01v8 $xd_left $y $dummy_corner
    device sky130_fd_pr__nfet_01v8 $xd_right $y $dummy_corner
}

# wire the units and the master
puts "dac: wiring the units and the master"
set all_strips {}
set even_strips {}
set odd_strips {}
for {set k 0} {$k <= $unit_nf} {incr k} {
    lappend all_strips $k
    if {$k % 2} {lappend odd_strips $k} else {lappend even_strips $k}
}
set master_drains {}
set master_sources {}
for {set k $master_first} {$k <= $master_first + $master_nf} {incr k} {
    if {($k - $master_first) % 2} {lappend master_drains $k}
}
foreach k $all_strips {
    if {[lsearch $master_drains $k] < 0} {lappend master_sources $k}
}

for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set xc $col($c)
        set yc $row($r)
        set bit [lindex $grid $r $c]
        widen_strips $xc $yc $unit_nf $finger_w

        if {$bit ne "M"} {
            # tie a unit's gate to its group's line above and below
            strip_vias $xc $yc $unit_nf $even_strips top
            strip_vias $xc $yc $unit_nf $even_strips bottom
            strip_vias $xc $yc $unit_nf $odd_strips tail
            foreach side {1 -1} {
                gate_bar $xc $yc 0 [expr {$unit_nf - 1}] $side
            }
            gate_stub [expr {$xc - $stub_offset}] $yc 1 [track_y $r $bit]
            gate_stub [expr {$xc + $stub_offset}] $yc -1 [track_y [expr {$r + 1}] $bit]
            continue
        }

        # put the master's middle fingers on vdac and short the rest to vss
        set last [expr {$master_first + $master_nf - 1}]
        strip_vias $xc $yc $unit_nf $master_sources top
        strip_vias $xc $yc $unit_nf $master_sources bottom
        strip_vias $xc $yc $unit_nf $master_drains tail
        set h [expr {$finger_w / 2.0}]
        foreach side {1 -1} {
            gate_bar $xc $yc $master_first $last $side
            set x_left [expr {[strip_x $xc 0 $unit_nf] - 0.13}]
            set x_right [expr {[strip_x $xc $unit_nf $unit_nf] + 0.13}]
            rect metal1 $x_left [expr {$yc + $side * ($h - 0.1)}] \
                [expr {[strip_x $xc [expr {$master_first - 1}] $unit_nf] + 0.13}] [expr {$yc + $side * ($h + 0.16)}]
            rect metal1 $x_left [expr {$yc + $side * ($h + 0.16)}] \
                [expr {[finger_x $xc [expr {$master_first - 1}] $unit_nf] + $pad_half}] [expr {$yc + $side * ($h + 0.5)}]
            rect metal1 [expr {[strip_x $xc [expr {$last + 2}] $unit_nf] - 0.13}] [expr {$yc + $side * ($h - 0.1)}] \
                $x_right [expr {$yc + $side * ($h + 0.16)}]
            rect metal1 [expr {[finger_x $xc [expr {$last + 1}] $unit_nf] - $pad_half}] [expr {$yc + $side * ($h + 0.16)}] \
                $x_right [expr {$yc + $side * ($h + 0.5)}]
        }
        gate_stub [expr {$xc - $stub_offset}] $yc 1 [track_y $r vdac]
        gate_stub [expr {$xc + $stub_offset}] $yc -1 [track_y [expr {$r + 1}] vdac]
        set master_row $r
        set master_col $c
    }

    # tie the dummy columns
    foreach xd [list $xd_left $xd_right] {
        widen_strips $xd $row($r) 2 $finger_w
        short_dummy $xd $row($r) 2 $finger_w
        strip_vias $xd $row($r) 2 {0 1 2} top
        strip_vias $xd $row($r) 2 {0 1 2} bottom
    }
}

# wire the dummy rows
foreach y [list $y_dummy_top $y_dummy_bottom] {
    set columns [list [list $xd_left 2] [list $xd_right 2]]
    for {set c 0} {$c < 4} {incr c} {
        lappend columns [list $col($c) $unit_nf]
    }
    foreach item $columns {
        lassign $item xc nf
        widen_strips $xc $y $nf $dummy_w
        short_dummy $xc $y $nf $dummy_w
        for {set k 0} {$k <= $nf} {incr k} {
            set x [strip_x $xc $k $nf]
            via via1 [expr {$x - 0.13}] [expr {$y - 0.75}] [expr {$x + 0.13}] [expr {$y + 0.75}]
        }
    }

    # join the ring contacts of neighbouring dummies, which the generator leaves 0.05 um apart
    foreach side {1 -1} {
        set y_ring [expr {$y + $side * $ring_yd}]
        rect metal1 [expr {$xa + 0.1}] [expr {$y_ring - 0.115}] [expr {$xb - 0.1}] [expr {$y_ring + 0.115}]
    }
}

# lay the met2 bars along each row
puts "dac: strapping rows"
set bar_left [expr {$xd_left - $pitch - 0.3}]
set bar_right [expr {$xd_right + $pitch + 0.3}]
for {set r 0} {$r < 4} {incr r} {
    foreach which {top bottom} {
        lassign [bar_y $which] y1 y2
        rect metal2 $bar_left [expr {$row($r) + $y1}] $bar_right [expr {$row($r) + $y2}]
    }
    # each unit's drains on a bar of its own, for its group's stripe
    lassign [bar_y tail] y1 y2
    for {set c 0} {$c < 4} {incr c} {
        set x1 [expr {$col($c) - $half_span - 0.3}]
        set x2 [expr {$col($c) + $half_span + 0.3}]
        if {$r == $master_row && $c == $master_col} {
            if {$master_col < 3} {
                error "dac: the master's drain bar leaves by the right edge, so the master must sit in the right column"
            }
            set x2 [expr {$x_master + 0.3}]
        }
        rect metal2 $x1 [expr {$row($r) + $y1}] $x2 [expr {$row($r) + $y2}]
    }
}
foreach y [list $y_dummy_top $y_dummy_bottom] {
    rect metal2 $bar_left [expr {$y - 0.85}] $bar_right [expr {$y + 0.85}]
}

# run the gate tracks through the channels to the side buses
puts "dac: routing gate lines"
for {set i 0} {$i <= 4} {incr i} {
    for {set g 0} {$g < 4} {incr g} {
        set y [track_y $i $g]
        rect metal2 [expr {$bus_left($g) - 0.2}] [expr {$y - 0.2}] [expr {$bus_right($g) + 0.2}] [expr {$y + 0.2}]
        via1_at $bus_left($g) $y
        via1_at $bus_right($g) $y
    }
}
foreach i [list $master_row [expr {$master_row + 1}]] side {-1 1} {
    set y [track_y $i vdac]
    rect metal2 [expr {$col($master_col) + $side * $stub_offset - 0.2}] [expr {$y - 0.2}] [expr {$x_vdac + 0.2}] [expr {$y + 0.2}]
    via1_at $x_vdac $y
}
for {set g 0} {$g < 4} {incr g} {
    set y $gate_line($g)
    rect metal2 [expr {$bus_left($g) - 0.2}] [expr {$y - 0.2}] [expr {$bus_right($g) + 0.2}] [expr {$y + 0.2}]
    via1_at $bus_left($g) $y
    via1_at $bus_right($g) $y
    set y_top [expr {[track_y 0 $g] + 0.2}]
    rect metal1 [expr {$bus_left($g) - 0.2}] [expr {$y - 0.2}] [expr {$bus_left($g) + 0.2}] $y_top
    rect metal1 [expr {$bus_right($g) - 0.2}] [expr {$y - 0.2}] [expr {$bus_right($g) + 0.2}] $y_top
}

# draw the gate switches, b3 on the left
puts "dac: drawing the gate switches"
proc gate_switch {xs ys bit} {
    device sky130_fd_pr__nfet_01v8 $xs $ys {w 2 l 0.15 nf 1 botc 0 viagb 100}
    device sky130_fd_pr__pfet_01v8 [expr {$xs + 4.0}] $ys {w 4 l 0.15 nf 1 botc 0 viagb 100}
    device sky130_fd_pr__pfet_01v8_lvt [expr {$xs + 8.5}] $ys {w 8 l 0.35 nf 1 botc 0 viagb 100}
    device sky130_fd_pr__nfet_01v8_lvt [expr {$xs + 13.5}] $ys {w 8 l 0.15 nf 2 viagr 100}
    device sky130_fd_pr__nfet_01v8 [expr {$xs + 19.5}] $ys {w 8 l 0.15 nf 10 viagb 100}

    # connect the strips to the bitn, gate and vdac tracks
    rect metal2 [expr {$xs - 0.42}] [expr {$ys - 0.58}] [expr {$xs + 3.98}] [expr {$ys - 0.32}]
    rect metal2 [expr {$xs + 8.62}] [expr {$ys - 0.13}] [expr {$xs + 21.62}] [expr {$ys + 0.13}]
    foreach {x y} {-0.22 -0.45  3.78 -0.45  8.82 0  13.02 0  13.98 0  8.18 0.45  13.5 0.45} {
        set x [expr {$xs + $x}]
        set y [expr {$ys + $y}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        via1_at $x $y
    }

    # put the pull-down's drains on the gate track and its sources on a vss strap
    set x_pull [expr {$xs + 19.5}]
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {$x_pull + ($k - 5) * 0.48}]
        set y [expr {$k % 2 ? $ys : $ys - 1.0}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        via1_at $x $y
    }
    rect metal2 [expr {$x_pull - 2.6}] [expr {$ys - 1.2}] [expr {$x_pull + 2.6}] [expr {$ys - 0.8}]

    # tie the inverter sources to their rings
    foreach {x y} {0.22 -1.6  4.22 -2.7} {
        set x [expr {$xs + $x}]
        rect metal1 [expr {$x - 0.115}] [expr {$ys + $y}] [expr {$x + 0.115}] [expr {$ys - 1.0}]
    }

    # take the rings down to the supply rails
    lassign $::y_vss_rail vss1 vss2
    lassign $::y_vdd_rail vdd1 vdd2
    set y_vss [expr {($vss1 + $vss2) / 2.0}]
    set y_vdd [expr {($vdd1 + $vdd2) / 2.0}]
    foreach {x y_ring y_rail} [list 0 -1.6 $y_vss  4.0 -2.6 $y_vdd  8.5 -4.6 $y_vdd  14.55 -4.6 $y_vss  19.5 -4.7 $y_vss] {
        set x [expr {$xs + $x}]
        rect metal1 [expr {$x - 0.2}] [expr {$ys + $y_ring}] [expr {$x + 0.2}] [expr {$y_rail - 0.2}]
        via1_at $x $y_rail
    }

    # drop the pull-down's vss strap to the rail
    rect metal2 [expr {$x_pull + 2.2}] $vss2 [expr {$x_pull + 2.6}] [expr {$ys - 0.8}]

    # take the gate pads up to the bit and bitn tracks
    set y_bit [expr {$ys + 6.0}]
    set y_bitn [expr {$ys + 6.8}]
    rect metal2 [expr {$xs - 0.3}] [expr {$y_bit - 0.2}] [expr {$xs + 13.94}] [expr {$y_bit + 0.2}]
    rect metal2 [expr {$xs + 1.8}] [expr {$y_bitn - 0.2}] [expr {$x_pull + 3.2}] [expr {$y_bitn + 0.2}]
    foreach {x y_pad y_track} [list 0 1.0 $y_bit  4.0 2.0 $y_bit  13.74 4.2 $y_bit  8.5 4.0 $y_bitn] {
        set x [expr {$xs + $x}]
        rect metal1 [expr {$x - 0.15}] [expr {$ys + $y_pad}] [expr {$x + 0.15}] [expr {$y_track + 0.2}]
        via1_at $x $y_track
    }

    # join the pull-down's top and bottom gate pads to bitn
    rect metal1 [expr {$x_pull - 1.825}] [expr {$ys + 4.16}] [expr {$x_pull + 3.0}] [expr {$ys + 4.39}]
    rect metal1 [expr {$x_pull - 2.305}] [expr {$ys - 4.39}] [expr {$x_pull + 3.0}] [expr {$ys - 4.16}]
    rect metal1 [expr {$x_pull + 2.7}] [expr {$ys - 4.39}] [expr {$x_pull + 3.0}] [expr {$y_bitn + 0.2}]
    via1_at [expr {$x_pull + 2.85}] $y_bitn

    # jump the inverter's output up to bitn
    rect metal1 [expr {$xs + 1.8}] [expr {$ys - 0.6}] [expr {$xs + 2.2}] [expr {$y_bitn + 0.2}]
    via1_at [expr {$xs + 2.0}] [expr {$ys - 0.45}]
    via1_at [expr {$xs + 2.0}] $y_bitn

    # run bit down to its port, picking up the lower pass-gate finger
    set x_bit [expr {$xs + 10.9}]
    rect metal1 [expr {$x_bit - 0.2}] 0.2 [expr {$x_bit + 0.2}] [expr {$y_bit + 0.2}]
    via1_at $x_bit $y_bit
    rect metal1 [expr {$xs + 13.11}] [expr {$ys - 5.75}] [expr {$xs + 13.41}] [expr {$ys - 4.3}]
    rect metal1 [expr {$x_bit - 0.2}] [expr {$ys - 5.75}] [expr {$xs + 13.41}] [expr {$ys - 5.45}]
    rect metal2 [expr {$x_bit - 0.6}] 0 [expr {$x_bit + 0.6}] 1.2
    via1_at $x_bit 0.6

    # take the output up to its gate line
    set x_out [expr {$xs + 15.8}]
    set y_line $::gate_line($bit)
    rect metal1 [expr {$x_out - 0.2}] [expr {$ys - 0.2}] [expr {$x_out + 0.2}] [expr {$y_line + 0.2}]
    via1_at $x_out $ys
    via1_at $x_out $y_line
    return $x_bit
}

set switch_left [expr {$xa + 4.0}]
foreach bit {3 2 1 0} i {0 1 2 3} {
    set xs [expr {$switch_left + $i * 2 * $ring_x}]
    set switch_x($bit) $xs
    set bit_x($bit) [gate_switch $xs $y_switch $bit]
}
set switch_right [expr {$switch_x(0) + 23.5}]

# lay the supply rails and the shared vdac line of the switches
lassign $y_vss_rail y1 y2
rect metal2 [expr {$switch_left - 1.5}] $y1 $switch_right $y2
via via2 [expr {$switch_left - 1.4}] [expr {$y1 + 0.1}] [expr {$switch_right - 0.1}] [expr {$y2 - 0.1}]
lassign $y_vdd_rail y1 y2
rect metal2 [expr {$switch_left - 1.5}] $y1 [expr {$x_vdd + 0.6}] $y2
rect metal2 [expr {$x_vdd - 0.6}] 0 [expr {$x_vdd + 0.6}] $y2
rect metal2 [expr {$switch_x(3) + 8.0}] [expr {$y_switch + 0.32}] [expr {$x_vdac + 0.2}] [expr {$y_switch + 0.58}]

# run vdac and master down the right edge to their ports
set y_vdac_top [expr {[track_y $master_row vdac] + 0.2}]
rect metal1 [expr {$x_vdac - 0.2}] 0.2 [expr {$x_vdac + 0.2}] $y_vdac_top
via1_at $x_vdac [expr {$y_switch + 0.45}]
rect metal2 [expr {$x_vdac - 0.5}] 0 [expr {$x_vdac + 0.5}] 1.2
via1_at $x_vdac 0.6
rect metal1 [expr {$x_master - 0.2}] 0.2 [expr {$x_master + 0.2}] [expr {$row($master_row) + 0.2}]
via1_at $x_master $row($master_row)
rect metal2 [expr {$x_master - 0.5}] 0 [expr {$x_master + 0.5}] 1.2
via1_at $x_master 0.6

# draw each group's tail stripes up to its bar, and the vss stripes down to the return sheet
puts "dac: drawing the tail and vss metal"
foreach {c items} $stripes {
    set lo 1e9
    set hi -1e9
    foreach {bit u1 u2} $items {
        set x1 [expr {$col($c) + $u1}]
        set x2 [expr {$col($c) + $u2}]
        set stripe_at($c,$bit) [list $x1 $x2]
        set lo [expr {min($lo, $x1)}]
        set hi [expr {max($hi, $x2)}]
        set lowest 0
        for {set r 0} {$r < 4} {incr r} {
            if {[lindex $grid $r $c] eq $bit} {set lowest $r}
        }
        if {[lindex $grid $lowest $c] ne $bit} {
            error "dac: column $c holds no unit of bit $bit"
        }
        lassign $group_y($bit) b1 b2
        rect metal3 $x1 [expr {$row($lowest) - 1.0}] $x2 $b2
        via via3 [expr {$x1 + 0.1}] [expr {$b1 + 0.2}] [expr {$x2 - 0.1}] [expr {$b2 - 0.2}]
        lappend group_x($bit) $x1 $x2
    }
    set tail_lo($c) $lo
    set tail_hi($c) $hi
}
foreach {bit span} $group_ports {
    lassign $span u1 u2
    set x1 [expr {$width / 2.0 + $u1}]
    set x2 [expr {$width / 2.0 + $u2}]
    set port_x($bit) [list $x1 $x2]
    lassign $group_y($bit) b1 b2
    rect metal3 $x1 $b1 $x2 $height
    via via3 [expr {$x1 + 0.1}] [expr {$b1 + 0.2}] [expr {$x2 - 0.1}] [expr {$b2 - 0.2}]
    lappend group_x($bit) $x1 $x2
    foreach c {0 1 2 3} {
        if {$x1 < $tail_hi($c) + 0.3 && $x2 > $tail_lo($c) - 0.3} {
            error "dac: the port of bit $bit lands on column $c's stripes"
        }
    }
}
foreach {bit h} $group_bars {
    lassign $group_y($bit) b1 b2
    set xs [lsort -real $group_x($bit)]
    rect metal4 [lindex $xs 0] $b1 [lindex $xs end] $b2
}
set vss_stripes [list [list 0 [expr {$tail_lo(0) - 0.8}]]]
for {set c 0} {$c < 3} {incr c} {
    lappend vss_stripes [list [expr {$tail_hi($c) + 0.8}] [expr {$tail_lo([expr {$c + 1}]) - 0.8}]]
}
lappend vss_stripes [list [expr {$tail_hi(3) + 0.8}] $width]
foreach stripe $vss_stripes {
    lassign $stripe x1 x2
    rect metal3 $x1 $y_sheet $x2 [expr {$y_tail - 0.8}]
}
rect metal3 0 0 $width $y_sheet

# open the sheet over the small ports
set small_ports [list [list vdd $x_vdd 0.6] [list vdac $x_vdac 0.5] [list master $x_master 0.5]]
foreach bit {3 2 1 0} {
    lappend small_ports [list b$bit $bit_x($bit) 0.6]
}
foreach port $small_ports {
    lassign $port name x half
    set_box [expr {$x - $half - 1.0}] 0 [expr {$x + $half - 0.0 + 1.0}] 2.2
    erase metal3
}

# drop via2 from the row bars to their stripes
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set bit [lindex $grid $r $c]
        if {$bit eq "M"} continue
        lassign $stripe_at($c,$bit) x1 x2
        via via2 [expr {$x1 + 0.1}] [expr {$row($r) - 0.8}] [expr {$x2 - 0.1}] [expr {$row($r) + 0.8}]
    }
    foreach which {top bottom} {
        lassign [bar_y $which] y1 y2
        foreach stripe $vss_stripes {
            lassign $stripe x1 x2
            set x1 [expr {max($x1, $bar_left) + 0.1}]
            set x2 [expr {min($x2, $bar_right) - 0.1}]
            via via2 $x1 [expr {$row($r) + $y1 + 0.1}] $x2 [expr {$row($r) + $y2 - 0.1}]
        }
    }
}
lassign [bar_y bottom] y1 y2
via via2 [expr {$bar_left + 0.1}] [expr {$row(3) + $y1 + 0.1}] [expr {$bar_right - 0.1}] [expr {$y_sheet - 0.1}]
foreach stripe $vss_stripes {
    lassign $stripe x1 x2
    set x1 [expr {max($x1, $bar_left) + 0.1}]
    set x2 [expr {min($x2, $bar_right) - 0.1}]
    via via2 $x1 [expr {$y_dummy_top - 0.75}] $x2 [expr {$y_dummy_top + 0.75}]
}
via via2 [expr {$bar_left + 0.1}] [expr {$y_dummy_bottom - 0.75}] [expr {$bar_right - 0.1}] [expr {$y_dummy_bottom + 0.75}]

# paint the vias
puts "dac: painting [llength $via_list] via areas"
foreach item $via_list {
    lassign $item type x1 y1 x2 y2
    rect $type $x1 $y1 $x2 $y2
}

# move the cell to the origin
set_box -5 -5 [expr {$width + 5}] [expr {$height + 5}]
select area
move w [grid_um $off]um
move s [grid_um $off]um
select clear
set off 0.0

# label the ports
puts "dac: labelling ports"
set index 1
proc port_label {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $::index
    incr ::index
}
foreach bit {0 1 2 3} {
    lassign $port_x($bit) x1 x2
    port_label tail$bit metal3 $x1 [expr {$height - 1.0}] $x2 $height
}
port_label vdac metal2 [expr {$x_vdac - 0.5}] 0 [expr {$x_vdac + 0.5}] 1.2
port_label master metal2 [expr {$x_master - 0.5}] 0 [expr {$x_master + 0.5}] 1.2
foreach bit {3 2 1 0} {
    port_label b$bit metal2 [expr {$bit_x($bit) - 0.6}] 0 [expr {$bit_x($bit) + 0.6}] 1.2
}
port_label vdd metal2 [expr {$x_vdd - 0.6}] 0 [expr {$x_vdd + 0.6}] 1.2
port_label vss metal3 [expr {$bit_x(1) + 2.0}] 0 [expr {$bit_x(0) - 2.0}] 2.2

# write the cell
# Each generator call leaves its own ring as the cell's FIXED_BBOX, so it is set to the outline here.
set_box 0 0 $width $height
property FIXED_BBOX [box values]
puts [format "dac: cell %.2f x %.2f um" $width $height]
cd build/layout
save dac
gds write dac.gds
cd ../..
puts "dac: wrote build/layout/dac.mag and build/layout/dac.gds"
quit -noprompt
