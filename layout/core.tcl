# Cruvel core layout

# cell outlines of the placed cells, um
set follower_w 133.04
set follower_h 129.0
set dac_w 150.44
set dac_h 120.22
set steering_w 402.0
set steering_h 89.7
set steering_pair_w 382.0

# floorplan
set margin 8.0
set gap 10.0
set width [expr {2 * $margin + 2 * $follower_w + 2 * $gap + $dac_w}]
set left_x $margin
set dac_x [expr {$margin + $follower_w + $gap}]
set right_x [expr {$width - $margin - $follower_w}]
# centre the steering cells, whose pre-bias annex reaches into the right margin
set steering_x [expr {($width - $steering_pair_w) / 2.0}]
set steering_right [expr {$steering_x + $steering_w}]
set steering_y 145.0

# bottom channel: met4 buses across the core, met3 drops from the cells' ports
set vss_bus {-12.0 -2.0}
set vdd_bus {-20.0 -15.0}
set nbias_bus {-25.0 -23.0}
set bottom -30.0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via area with each metal around it 0.1 um wider, for the enclosure rules
proc stack {x1 y1 x2 y2 vias} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach via $vias {
        set pad [expr {$via eq "via4" ? 0.35 : 0.1}]
        foreach metal [dict get $metals $via] {
            rect $metal [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
        }
    }
    foreach via $vias {
        rect $via $x1 $y1 $x2 $y2
    }
}

proc place {cell x y {orientation 0}} {
    puts [format "core: placing %s at %.2f %.2f um" $cell $x $y]
    box values 0 0 0 0
    getcell $cell $orientation
    move to [format %.3fum $x] [format %.3fum $y]
}

# x in the core of a point at x in a follower
# The P follower is mirrored, so the left edge of both cells, where in and boot leave, faces the DAC.
proc follower_x {side x} {
    global left_x right_x follower_w
    if {$side eq "left"} {
        return [expr {$left_x + $follower_w - $x}]
    }
    return [expr {$right_x + $x}]
}

cd build/layout
file delete -force core.mag
load core -force
puts [format "core: %.2f um wide" $width]

# place the cells
place follower $left_x 0 h
place follower $right_x 0
place dac $dac_x 0
place steering $steering_x $steering_y

# draw the channel buses
foreach bus [list $vss_bus $vdd_bus $nbias_bus] {
    rect metal4 0 [lindex $bus 0] $width [lindex $bus 1]
}

# drop a met3 port at x1..x2 from its cell edge to a bus or the bottom edge
proc drop {x1 x2 {bus {}} {from 0.5}} {
    global bottom
    if {$bus eq {}} {
        rect metal3 $x1 $bottom $x2 $from
        return
    }
    rect metal3 $x1 [expr {[lindex $bus 0] - 0.5}] $x2 $from
    stack [expr {$x1 + 0.15}] [expr {[lindex $bus 0] + 0.2}] [expr {$x2 - 0.15}] [expr {[lindex $bus 1] - 0.2}] via3
}

# follower supplies and biases
# nfall turns the second sink half on in the P follower only.
foreach side {left right} {
    set nfall_bus [expr {$side eq "left" ? $nbias_bus : $vss_bus}]
    foreach {name x1 x2 bus} [list vdd 22.5 30.7 $vdd_bus nbias 36.45 37.15 $nbias_bus \
            nfall 73.66 74.36 $nfall_bus bias 116.51 117.71 {}] {
        set a [follower_x $side $x1]
        set b [follower_x $side $x2]
        if {$a > $b} {
            lassign [list $b $a] a b
        }
        if {$name in {nbias nfall}} {
            rect metal3 $a -1.0 $b 0.5
            set a [expr {($a + $b) / 2.0 - 0.6}]
            set b [expr {$a + 1.2}]
            drop $a $b $bus -0.5
        } else {
            drop $a $b $bus
        }
        set port($side,$name) [list $a $b]
    }

    # vss rail (met2) down to the vss bus
    set a [follower_x $side 45.0]
    set b [follower_x $side 65.0]
    if {$a > $b} {
        lassign [list $b $a] a b
    }
    rect metal2 $a [lindex $vss_bus 0] $b 1.0
    stack [expr {$a + 0.3}] [expr {[lindex $vss_bus 0] + 0.3}] [expr {$b - 0.3}] [expr {[lindex $vss_bus 1] - 0.3}] {via2 via3}
}

# take in and boot down beside the DAC to the bottom edge
# The wires are kept narrow and over bare substrate, since they load the limiter's outputs.
set in_y 5.11
set boot_y 0.6
foreach side {left right} {
    set edge [follower_x $side 0]
    set boot_x [expr {$side eq "left" ? $edge + 2.0 : $edge - 2.0}]
    set in_x [expr {$side eq "left" ? $edge + 4.5 : $edge - 4.5}]
    rect metal2 [expr {min($edge, $boot_x - 0.1)}] $boot_y [expr {max($edge, $boot_x + 0.1)}] [expr {$boot_y + 0.2}]
    rect metal2 [expr {$boot_x - 0.1}] $bottom [expr {$boot_x + 0.1}] [expr {$boot_y + 0.2}]
    rect metal1 [expr {min($edge, $in_x - 0.25)}] $in_y [expr {max($edge, $in_x + 0.25)}] [expr {$in_y + 0.23}]
    stack [expr {$in_x - 0.15}] [expr {$in_y - 0.035}] [expr {$in_x + 0.15}] [expr {$in_y + 0.265}] via1
    rect metal2 [expr {$in_x - 0.1}] $bottom [expr {$in_x + 0.1}] [expr {$in_y + 0.2}]
    set port($side,in) [list [expr {$in_x - 0.1}] [expr {$in_x + 0.1}]]
    set port($side,boot) [list [expr {$boot_x - 0.1}] [expr {$boot_x + 0.1}]]
}

# bootp and bootn up the gaps beside the DAC and over it to the steering's neutralisation MIMs
# The two routes are mirror images on met4, 0.5 um wide. Each crosses its in stub once, then keeps to the
# middle of its gap and to the channel above the DAC, clear of the gate bars and the tail risers.
set boot_route 0.25
set boot_jog_y 10.0
set boot_channel_y 130.0
foreach side {left right} boot_in {177.47 204.53} {
    lassign $port($side,boot) a b
    set boot_x [expr {($a + $b) / 2.0}]
    set gap_x [expr {$side eq "left" ? $dac_x - $gap / 2.0 : $dac_x + $dac_w + $gap / 2.0}]
    set in_x [expr {$steering_x + $boot_in}]
    # A via3 under 0.32 um square writes no cut, so the stack is 0.4 um.
    stack [expr {$boot_x - 0.2}] 0.6 [expr {$boot_x + 0.2}] 1.0 {via2 via3}
    foreach {x1 y1 x2 y2} [list \
            $boot_x 0.6 $boot_x $boot_jog_y \
            $boot_x $boot_jog_y $gap_x $boot_jog_y \
            $gap_x $boot_jog_y $gap_x $boot_channel_y \
            $gap_x $boot_channel_y $in_x $boot_channel_y \
            $in_x $boot_channel_y $in_x [expr {$steering_y + 0.5}]] {
        rect metal4 [expr {min($x1, $x2) - $boot_route}] [expr {min($y1, $y2) - $boot_route}] \
            [expr {max($x1, $x2) + $boot_route}] [expr {max($y1, $y2) + $boot_route}]
    }
}

# DAC ports: met2 pads, each up to a met3 drop
set dac_ports {b3 20.30 21.50 b2 52.40 53.60 b1 84.50 85.70 b0 116.60 117.80 vdd 142.64 143.84 vdac 146.74 147.74 master 148.74 149.74}
foreach {name x1 x2} $dac_ports {
    set a [expr {$dac_x + $x1}]
    set b [expr {$dac_x + $x2}]
    stack [expr {$a + 0.3}] 0.3 [expr {$b - 0.3}] 0.9 via2
    if {$name eq "vdd"} {
        drop $a $b $vdd_bus 1.2
    } else {
        drop $a $b {} 1.2
    }
    set port(dac,$name) [list $a $b]
}

# DAC vss sheet down to the vss bus along its whole width, clear of the drops
# A tie along the whole bottom edge keeps the drop between the master's source and any unit's under 1 mV.
set pieces {}
set start [expr {$dac_x + 0.5}]
foreach {name x1 x2} $dac_ports {
    set end [expr {$dac_x + $x1 - 1.5}]
    if {$end - $start > 3.0} {
        lappend pieces $start $end
    }
    set start [expr {$dac_x + $x2 + 1.5}]
}
foreach {a b} $pieces {
    rect metal3 $a [expr {[lindex $vss_bus 0] - 0.5}] $b 0.5
    stack [expr {$a + 0.3}] [expr {[lindex $vss_bus 0] + 0.3}] [expr {$b - 0.3}] [expr {[lindex $vss_bus 1] - 0.3}] via3
}

# switch gates: follower gate bars (met4) to the steering's gp and gn (met3)
foreach {x1 x2} [list [expr {$steering_x + 3.0}] [expr {$steering_x + 9.0}] \
        [expr {$steering_x + $steering_pair_w - 9.0}] [expr {$steering_x + $steering_pair_w - 3.0}]] {
    rect metal4 $x1 [expr {$follower_h - 1.0}] $x2 [expr {$steering_y - 5.0}]
    rect metal3 $x1 [expr {$steering_y - 11.0}] $x2 [expr {$steering_y + 0.5}]
    stack [expr {$x1 + 0.3}] [expr {$steering_y - 10.5}] [expr {$x2 - 0.3}] [expr {$steering_y - 5.5}] via3
}

# tails: each group's port at the DAC's top edge straight up on met3 to its steering cell's feed
# Both cells centre these ports on the core's middle, at 1.5 mA per um: 16, 8, 4 and 2 mA.
set tail_ports {0 {-25.0 -23.6} 3 {-8.6 2.1} 1 {5.8 8.6} 2 {21.0 26.4}}
foreach {bit span} $tail_ports {
    lassign $span u1 u2
    rect metal3 [expr {$width / 2.0 + $u1}] [expr {$dac_h - 0.5}] [expr {$width / 2.0 + $u2}] [expr {$steering_y + 0.5}]
}

# steering substrate taps down the left margin to the vss bus
set tap_y [expr {$steering_y + 20.0}]
rect metal2 2.0 $tap_y [expr {$steering_x + 0.5}] [expr {$tap_y + 2.0}]
stack 2.5 [expr {$tap_y + 0.4}] 5.5 [expr {$tap_y + 1.6}] {via2 via3}
rect metal4 2.0 [lindex $vss_bus 0] 6.0 [expr {$tap_y + 1.8}]

# vcas out to the left side
set vcas_y [expr {$steering_y + 62.7}]
rect metal3 0 $vcas_y [expr {$steering_x + 0.5}] [expr {$vcas_y + 2.0}]

# steering annex taps down the right margin to the vss bus
# The margin's wires keep outside the right follower, from which the annex's edge stands back.
set tap_x [expr {$width - 5.56}]
rect metal2 [expr {$steering_right - 0.5}] $tap_y [expr {$tap_x + 3.3}] [expr {$tap_y + 2.0}]
stack [expr {$tap_x + 0.3}] [expr {$tap_y + 0.4}] [expr {$tap_x + 2.8}] [expr {$tap_y + 1.6}] {via2 via3}
rect metal4 $tap_x [lindex $vss_bus 0] [expr {$tap_x + 3.3}] [expr {$tap_y + 1.8}]

# npre from the bottom edge up the right margin to the steering's pre-bias annex
set npre_x [expr {$width - 1.46}]
set npre_y [expr {$steering_y + 16.4}]
rect metal3 $npre_x $bottom [expr {$npre_x + 0.8}] [expr {$npre_y + 0.8}]
rect metal3 [expr {$steering_right - 0.5}] $npre_y [expr {$npre_x + 0.8}] [expr {$npre_y + 0.8}]

# out and vld: met5 over the steering's met4 bars, for 31 mA
set bar_y1 [expr {$steering_y + 77.7}]
set bar_y2 [expr {$steering_y + $steering_h}]
foreach {name x1 x2} [list out [expr {$steering_x + 2.0}] [expr {$steering_x + 185.1}] \
        vld [expr {$steering_x + 196.9}] [expr {$steering_x + 380.0}]] {
    stack [expr {$x1 + 1.0}] [expr {$bar_y1 + 1.0}] [expr {$x2 - 1.0}] [expr {$bar_y2 - 1.0}] via4
    rect metal5 [expr {$x1 + 0.5}] [expr {$bar_y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$bar_y2 + 5.0}]
    set port($name) [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]]
}

# label the ports in the subcircuit's order
set top_y [expr {$bar_y2 + 5.0}]
set ports [list \
    inp metal2 [lindex $port(left,in) 0] $bottom [lindex $port(left,in) 1] [expr {$bottom + 0.5}] \
    inn metal2 [lindex $port(right,in) 0] $bottom [lindex $port(right,in) 1] [expr {$bottom + 0.5}] \
    bootp metal2 [lindex $port(left,boot) 0] $bottom [lindex $port(left,boot) 1] [expr {$bottom + 0.5}] \
    bootn metal2 [lindex $port(right,boot) 0] $bottom [lindex $port(right,boot) 1] [expr {$bottom + 0.5}] \
    biasp metal3 [lindex $port(left,bias) 0] $bottom [lindex $port(left,bias) 1] [expr {$bottom + 0.5}] \
    biasn metal3 [lindex $port(right,bias) 0] $bottom [lindex $port(right,bias) 1] [expr {$bottom + 0.5}] \
    nbias metal4 0 [lindex $nbias_bus 0] 0.5 [lindex $nbias_bus 1] \
    npre metal3 $npre_x $bottom [expr {$npre_x + 0.8}] [expr {$bottom + 0.5}] \
    vdac metal3 [lindex $port(dac,vdac) 0] $bottom [lindex $port(dac,vdac) 1] [expr {$bottom + 0.5}] \
    master metal3 [lindex $port(dac,master) 0] $bottom [lindex $port(dac,master) 1] [expr {$bottom + 0.5}] \
    vcas metal3 0 $vcas_y 0.5 [expr {$vcas_y + 2.0}] \
    b3 metal3 [lindex $port(dac,b3) 0] $bottom [lindex $port(dac,b3) 1] [expr {$bottom + 0.5}] \
    b2 metal3 [lindex $port(dac,b2) 0] $bottom [lindex $port(dac,b2) 1] [expr {$bottom + 0.5}] \
    b1 metal3 [lindex $port(dac,b1) 0] $bottom [lindex $port(dac,b1) 1] [expr {$bottom + 0.5}] \
    b0 metal3 [lindex $port(dac,b0) 0] $bottom [lindex $port(dac,b0) 1] [expr {$bottom + 0.5}] \
    out metal5 [lindex $port(out) 0] [expr {$top_y - 0.5}] [lindex $port(out) 1] $top_y \
    vdd metal4 0 [lindex $vdd_bus 0] 0.5 [lindex $vdd_bus 1] \
    vld metal5 [lindex $port(vld) 0] [expr {$top_y - 0.5}] [lindex $port(vld) 1] $top_y \
    vss metal4 0 [lindex $vss_bus 0] 0.5 [lindex $vss_bus 1] \
]
set index 0
foreach {name layer x1 y1 x2 y2} $ports {
    incr index
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make $index
}

# write the cell
save core
gds write core.gds
puts [format "core: wrote core.mag and core.gds, %.2f x %.2f um" $width [expr {$top_y - $bottom}]]
quit -noprompt
