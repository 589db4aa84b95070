# Cruvel follower layout

# resistor length of the schematic
set bias_resistor_length 11.7

# The generators always draw at the origin, so the cell is built at this offset, clear of
# each new device, and moved back at the end.
set offset 300

# device row
# in and boot leave on the left edge, which faces the DAC in the core, so the limiter's wires stay short.
set row_y 10.5
set main_x 7.6
set bootstrap_x 26.6
set sink_x 46.15
set fall_x 64.66
set boot_y 0.6

# MIM array: four columns of three units, the bottom right slot holds the bias resistor
set mim_x0 17.93
set mim_y0 48.2
set mim_pitch_x 33.06
set mim_pitch_y 31.6

# finger pitch of the generators at L 0.15, 0.25 and 0.5 um
set pitch_short 0.48
set pitch_sink 0.54
set pitch_long 0.79

proc rect {layer x1 y1 x2 y2} {
    global offset
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [expr {$value + $offset}]]
    }
    box values {*}$corners
    paint $layer
}

# via stack with metal pads 0.05 um wider than the cuts' area, for the enclosure rules
proc stack {x1 y1 x2 y2 vias} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach via $vias {
        foreach metal [dict get $metals $via] {
            rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        }
    }
    foreach via $vias {
        rect $via $x1 $y1 $x2 $y2
    }
}

proc place {device parameters x y} {
    global offset
    puts [format "placing %s at %.3f %.3f um" $device $x $y]
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    sky130::sky130_fd_pr__${device}_draw [dict merge $defaults $parameters]
    box values -40um -40um 40um 40um
    select area
    move e [format %.3fum [expr {$x + $offset}]]
    move n [format %.3fum [expr {$y + $offset}]]
    select clear
}

# strap the drain or source strips of a device to a met2 plate
proc strap {x0 pitch first count y1 y2} {
    for {set j $first} {$j < $count} {incr j 2} {
        set x [expr {$x0 + $j * $pitch}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# tie the lower side of a guard ring to a met2 plate above it
proc ring_tie {x half ring_y} {
    rect mcon [expr {$x - $half}] [expr {$ring_y - 0.085}] [expr {$x + $half}] [expr {$ring_y + 0.085}]
    rect metal1 [expr {$x - $half - 0.05}] [expr {$ring_y - 0.5}] [expr {$x + $half + 0.05}] [expr {$ring_y + 0.145}]
    rect via1 [expr {$x - $half}] [expr {$ring_y - 0.45}] [expr {$x + $half}] [expr {$ring_y - 0.13}]
}

# start an empty cell
file mkdir build/layout
drc off
load follower -force
snap internal

# draw the devices
place nfet_01v8_lvt {w 10 l 0.15 nf 14} $main_x $row_y
place nfet_03v3_nvt {w 10 l 0.5 nf 20} $bootstrap_x $row_y
place nfet_01v8 {w 10 l 0.25 nf 30} $sink_x $row_y
place nfet_01v8 {w 10 l 0.25 nf 30} $fall_x $row_y
set bias_x [expr {$mim_x0 + 3 * $mim_pitch_x}]
place res_high_po_1p41 [list l $bias_resistor_length] $bias_x $mim_y0
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 3} {incr row} {
        if {$column == 3 && $row == 0} continue
        place cap_mim_m3_1 {w 30 l 30} [expr {$mim_x0 + $column * $mim_pitch_x}] \
            [expr {$mim_y0 + $row * $mim_pitch_y}]
    }
}

# isolate M1 in deep n-well
puts "drawing the deep n-well"
box values [expr {$main_x - 6.725 + $offset}]um [expr {$row_y - 8.58 + $offset}]um \
    [expr {$main_x + 6.725 + $offset}]um [expr {$row_y + 8.58 + $offset}]um
sky130::deep_nwell_draw

puts "wiring"
set gate_top [expr {$row_y + 5.16}]
set gate_bottom [expr {$row_y - 5.39}]

# M1 drain and source plates
set first_strip [expr {$main_x - 7 * $pitch_short}]
strap $first_strip $pitch_short 0 15 [expr {$row_y + 0.8}] [expr {$row_y + 4.7}]
strap $first_strip $pitch_short 1 15 [expr {$row_y - 4.7}] [expr {$row_y - 0.8}]
rect metal2 [expr {$main_x - 3.6}] [expr {$row_y + 0.6}] [expr {$main_x + 3.6}] [expr {$row_y + 4.8}]
rect metal2 [expr {$main_x - 3.6}] [expr {$row_y - 4.8}] [expr {$main_x + 3.6}] [expr {$row_y - 0.6}]

# M1 gates, contacted at alternate ends, out to the left edge as in
rect metal1 [expr {$main_x - 3.9}] $gate_top [expr {$main_x + 3.265}] [expr {$gate_top + 0.23}]
rect metal1 0 $gate_bottom [expr {$main_x + 2.785}] [expr {$gate_bottom + 0.23}]
rect metal1 [expr {$main_x - 3.9}] $gate_bottom [expr {$main_x - 3.65}] [expr {$gate_top + 0.23}]

# tie M1's p-well ring to its source
ring_tie $main_x 3 [expr {$row_y - 5.785}]
rect metal2 [expr {$main_x - 3.05}] [expr {$row_y - 6.285}] [expr {$main_x + 3.05}] [expr {$row_y - 4.7}]

# M1 source up to the MIM bottom plates
rect via2 [expr {$main_x - 3.4}] [expr {$row_y - 4.6}] [expr {$main_x + 3.4}] [expr {$row_y - 0.8}]
rect metal3 [expr {$main_x - 3.6}] [expr {$row_y - 4.8}] [expr {$main_x + 3.6}] 33.5

# M2 source and drain plates
set first_strip [expr {$bootstrap_x - 10 * $pitch_long}]
strap $first_strip $pitch_long 1 21 [expr {$row_y + 0.8}] [expr {$row_y + 4.7}]
strap $first_strip $pitch_long 0 21 [expr {$row_y - 4.7}] [expr {$row_y - 0.8}]
rect metal2 [expr {$bootstrap_x - 8.15}] [expr {$row_y + 0.6}] [expr {$bootstrap_x + 8.15}] [expr {$row_y + 4.8}]
rect metal2 [expr {$bootstrap_x - 8.15}] [expr {$row_y - 4.8}] [expr {$bootstrap_x + 8.15}] [expr {$row_y - 0.6}]

# M1 drain to M2 source
rect metal2 [expr {$main_x + 3.6}] [expr {$row_y + 1.5}] [expr {$bootstrap_x - 8.15}] [expr {$row_y + 4}]

# tie the deep n-well ring on its right side to M2's drain
set ring_x [expr {$main_x + 6.755}]
rect mcon [expr {$ring_x - 0.085}] [expr {$row_y - 4}] [expr {$ring_x + 0.085}] [expr {$row_y - 1}]
rect metal1 [expr {$ring_x - 0.145}] [expr {$row_y - 4.06}] [expr {$ring_x + 0.6}] [expr {$row_y - 0.94}]
rect via1 [expr {$ring_x + 0.2}] [expr {$row_y - 4}] [expr {$ring_x + 0.55}] [expr {$row_y - 1}]
rect metal2 [expr {$ring_x + 0.15}] [expr {$row_y - 4.05}] [expr {$bootstrap_x - 8.15}] [expr {$row_y - 0.95}]

# M2 gates, contacted at both ends, joined on the left and out to the left edge as boot
set boot_x [expr {$bootstrap_x - 9.35}]
rect metal1 [expr {$bootstrap_x - 8.45}] $gate_top [expr {$bootstrap_x + 7.735}] [expr {$gate_top + 0.23}]
rect metal1 [expr {$boot_x - 0.25}] $gate_bottom [expr {$bootstrap_x + 7.735}] [expr {$gate_bottom + 0.23}]
rect metal1 [expr {$bootstrap_x - 8.45}] $gate_bottom [expr {$bootstrap_x - 8.2}] [expr {$gate_top + 0.23}]
stack [expr {$boot_x - 0.2}] [expr {$gate_bottom - 0.06}] [expr {$boot_x + 0.2}] [expr {$gate_bottom + 0.29}] via1
rect metal2 [expr {$boot_x - 0.1}] $boot_y [expr {$boot_x + 0.1}] $gate_bottom
rect metal2 0 $boot_y [expr {$boot_x + 0.1}] [expr {$boot_y + 0.2}]

# M2 drain down to vdd
rect via2 [expr {$bootstrap_x - 3.9}] [expr {$row_y - 4.6}] [expr {$bootstrap_x + 3.9}] [expr {$row_y - 0.8}]
rect metal3 [expr {$bootstrap_x - 4.1}] 0 [expr {$bootstrap_x + 4.1}] [expr {$row_y - 0.6}]

# tie M2's guard ring to vss
ring_tie $bootstrap_x 3.5 [expr {$row_y - 5.965}]
rect metal2 [expr {$bootstrap_x - 3.55}] 0 [expr {$bootstrap_x + 3.55}] [expr {$row_y - 6.095}]

# strap the sink halves
# The drain is the follower's output and takes the fifteen inner strips, which carry less junction.
foreach x [list $sink_x $fall_x] {
    set first_strip [expr {$x - 15 * $pitch_sink}]
    strap $first_strip $pitch_sink 1 31 [expr {$row_y + 0.8}] [expr {$row_y + 4.7}]
    strap $first_strip $pitch_sink 0 31 [expr {$row_y - 4.7}] [expr {$row_y - 0.8}]
    rect metal2 [expr {$x - 7.8}] [expr {$row_y + 0.6}] [expr {$x + 7.8}] [expr {$row_y + 4.8}]
    rect via2 [expr {$x - 7.6}] [expr {$row_y + 0.8}] [expr {$x + 7.6}] [expr {$row_y + 4.6}]
    rect metal3 [expr {$x - 7.8}] [expr {$row_y + 0.6}] [expr {$x + 7.8}] 33.5
    ring_tie $x 6.5 [expr {$row_y - 5.785}]
    rect metal2 [expr {$x - 8.3}] 0 [expr {$x + 8.3}] [expr {$row_y - 0.6}]
}
rect metal2 [expr {$bootstrap_x - 3.55}] 0 [expr {$fall_x + 8.3}] 2.5

# join the sink gates, contacted at alternate ends, to nbias and nfall at the outer ends
set nbias_x [expr {$sink_x - 9.35}]
rect metal1 [expr {$sink_x - 8.62}] $gate_top [expr {$sink_x + 7.975}] [expr {$gate_top + 0.23}]
rect metal1 [expr {$nbias_x - 0.35}] $gate_bottom [expr {$sink_x + 7.435}] [expr {$gate_bottom + 0.23}]
rect metal1 [expr {$sink_x - 8.62}] $gate_bottom [expr {$sink_x - 8.37}] [expr {$gate_top + 0.23}]
stack [expr {$nbias_x - 0.3}] [expr {$gate_bottom - 0.2}] [expr {$nbias_x + 0.3}] [expr {$gate_bottom + 0.43}] {via1 via2}
rect metal3 [expr {$nbias_x - 0.35}] 0 [expr {$nbias_x + 0.35}] [expr {$gate_bottom + 0.48}]

set nfall_x [expr {$fall_x + 9.35}]
rect metal1 [expr {$fall_x - 7.435}] $gate_top [expr {$fall_x + 8.62}] [expr {$gate_top + 0.23}]
rect metal1 [expr {$fall_x - 7.975}] $gate_bottom [expr {$nfall_x + 0.35}] [expr {$gate_bottom + 0.23}]
rect metal1 [expr {$fall_x + 8.37}] $gate_bottom [expr {$fall_x + 8.62}] [expr {$gate_top + 0.23}]
stack [expr {$nfall_x - 0.3}] [expr {$gate_bottom - 0.2}] [expr {$nfall_x + 0.3}] [expr {$gate_bottom + 0.43}] {via1 via2}
rect metal3 [expr {$nfall_x - 0.35}] 0 [expr {$nfall_x + 0.35}] [expr {$gate_bottom + 0.48}]

# bias resistor: gate up to the MIM top plates, bias down to the bottom edge
set contact_y [expr {$mim_y0 + 0.5 * $bias_resistor_length + 0.9}]
stack [expr {$bias_x - 0.4}] [expr {$contact_y - 0.6}] [expr {$bias_x + 0.4}] [expr {$contact_y + 0.6}] {via1 via2 via3}
rect metal4 [expr {$bias_x - 0.8}] [expr {$contact_y - 0.7}] [expr {$bias_x + 0.8}] \
    [expr {$mim_y0 + $mim_pitch_y - 14.8}]
set contact_y [expr {$mim_y0 - 0.5 * $bias_resistor_length - 0.9}]
stack [expr {$bias_x - 0.4}] [expr {$contact_y - 0.6}] [expr {$bias_x + 0.4}] [expr {$contact_y + 0.6}] {via1 via2}
rect metal3 [expr {$bias_x - 0.6}] 0 [expr {$bias_x + 0.6}] [expr {$contact_y + 0.65}]

# MIM bottom plates joined on met3
set left [expr {$mim_x0 - 15.93}]
set right [expr {$mim_x0 + 3 * $mim_pitch_x + 15.93}]
set bottom [expr {$mim_y0 - 15.2}]
set top [expr {$mim_y0 + 2 * $mim_pitch_y + 15.2}]
rect metal3 $left [expr {$bottom + $mim_pitch_y}] $right $top
rect metal3 $left $bottom [expr {$right - $mim_pitch_x}] [expr {$bottom + $mim_pitch_y}]

# MIM top plates joined on met4 up to the gate bar
set gate_y [expr {$top + 0.4}]
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$mim_x0 + $column * $mim_pitch_x}]
    for {set row 0} {$row < 3} {incr row} {
        if {$column == 3 && $row == 0} continue
        set y [expr {$mim_y0 + $row * $mim_pitch_y}]
        set next [expr {$row == 2 ? $gate_y : $y + $mim_pitch_y - 14.8}]
        rect metal4 [expr {$x - 12}] [expr {$y + 14.8}] [expr {$x + 10}] $next
    }
}
rect metal4 [expr {$mim_x0 - 15.535}] $gate_y [expr {$mim_x0 + 3 * $mim_pitch_x + 14.075}] [expr {$gate_y + 2}]

# move the cell to the origin
puts "moving to the origin"
box values [expr {$offset - 50}]um [expr {$offset - 50}]um [expr {$offset + 250}]um [expr {$offset + 250}]um
select area
move w ${offset}um
move s ${offset}um
select clear

# label the ports in the subcircuit's order
puts "labelling ports"
set gate_right [expr {$mim_x0 + 3 * $mim_pitch_x + 14.075}]
set ports [list \
    in metal1 0 $gate_bottom 0.5 [expr {$gate_bottom + 0.23}] \
    boot metal2 0 $boot_y 0.5 [expr {$boot_y + 0.2}] \
    gate metal4 [expr {$gate_right - 20}] [expr {$gate_y + 1.5}] $gate_right [expr {$gate_y + 2}] \
    bias metal3 [expr {$bias_x - 0.6}] 0 [expr {$bias_x + 0.6}] 0.5 \
    nbias metal3 [expr {$nbias_x - 0.35}] 0 [expr {$nbias_x + 0.35}] 0.5 \
    nfall metal3 [expr {$nfall_x - 0.35}] 0 [expr {$nfall_x + 0.35}] 0.5 \
    vdd metal3 [expr {$bootstrap_x - 4.1}] 0 [expr {$bootstrap_x + 4.1}] 0.5 \
    vss metal2 [expr {$bootstrap_x - 3.55}] 0 [expr {$fall_x + 8.3}] 0.5]
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make $index
    incr index
}

# fix the outline and write the cell
select top cell
set outline [box values]
property FIXED_BBOX $outline
puts "outline [lmap value $outline {expr {$value * 0.005}}] um"
# save from inside build/layout, since a path given to save would become the cell's name
cd build/layout
save follower
gds write follower.gds
cd ../..
puts "wrote build/layout/follower.mag and build/layout/follower.gds"
quit -noprompt
