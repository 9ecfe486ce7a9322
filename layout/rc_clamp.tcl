# RC-triggered rail clamp

namespace eval rc_clamp {
    # Origins of the placed cells in the top cell, in nm
    variable origin [dict create]

    # Via size and the pads on the lower and upper metal, by via level, in nm
    variable vias {
        1 {via1 400 metal1 600 metal2 600}
        2 {via2 400 metal2 600 metal3 600}
        3 {via3 400 metal3 600 metal4 600}
        4 {via4 1200 metal4 1600 metal5 2000}
    }
}

# Place a built cell with its origin at x y (nm) in the edit cell
proc rc_clamp::put {cell x y} {
    variable origin
    dict set origin $cell [list $x $y]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum [expr {$x / 1000.0}]] [format %.3fum [expr {$y / 1000.0}]]
}

# Find a placed cell's port, in top-cell nm
proc rc_clamp::port {cell name} {
    variable origin
    lassign [dict get $origin $cell] dx dy
    foreach pin [dict get $cosyguard::pins $cell] {
        lassign $pin label layer x0 y0 x1 y1
        if {$label eq $name} {
            return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    error "rc_clamp: $cell has no port $name"
}

# Take the centre of a span, rounded down to the 5 nm grid
proc rc_clamp::middle {low high} {
    return [expr {($low + $high) / 10 * 5}]
}

# Paint a square centred at x y
proc rc_clamp::square {layer x y size} {
    set half [expr {$size / 2}]
    cosyguard::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from metal level low up to metal level high at x y
proc rc_clamp::stack {low high x y} {
    variable vias
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $vias $level] cut size lower lower_pad upper upper_pad
        square $lower $x $y $lower_pad
        square $upper $x $y $upper_pad
        square $cut $x $y $size
    }
}

# Paint a vertical wire of a width centred on x
proc rc_clamp::vertical {layer x y0 y1 width} {
    set half [expr {$width / 2}]
    cosyguard::rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Paint a horizontal wire of a width centred on y
proc rc_clamp::horizontal {layer y x0 x1 width} {
    set half [expr {$width / 2}]
    cosyguard::rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# Fill a box with one via level, inset from its edges
proc rc_clamp::via_fill {cut x0 y0 x1 y1 inset} {
    cosyguard::rect $cut [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# Label an internal net on a box, without making it a port
proc rc_clamp::name {net layer x0 y0 x1 y1} {
    box values [format %.3fum [expr {$x0 / 1000.0}]] [format %.3fum [expr {$y0 / 1000.0}]] \
        [format %.3fum [expr {$x1 / 1000.0}]] [format %.3fum [expr {$y1 / 1000.0}]]
    label $net c $layer
}

# Draw a kit device into its own cell with the kit's generator
proc rc_clamp::kit {cell device parameters} {
    cosyguard::fresh_cell $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
}

# Convert an inner ring box to um
proc rc_clamp::ring_um {box} {
    return [lmap value $box {format %.3f [expr {$value / 1000.0}]}]
}

# Record a point that a net's spine must reach
proc rc_clamp::reach {net x} {
    variable spans
    dict lappend spans $net $x
}

# Drop on metal3 from a via stack at x y to the spine of a net
proc rc_clamp::drop {net x y} {
    variable spine
    set level [dict get $spine $net]
    vertical metal3 $x $y $level 500
    stack 3 4 $x $level
    reach $net $x
}

# Run metal5 from a via stack at x y to the spine of a net
proc rc_clamp::bridge {net x y} {
    variable spine
    set level [dict get $spine $net]
    vertical metal5 $x $y $level 2000
    stack 4 5 $x $level
    reach $net $x
}

# Draw the whole cell
proc rc_clamp::draw {} {
    # Build the clamp and the other transistors with the project's generators.
    # Body taps and rings carry no zap current, so their cuts sit 1.7 um
    # apart: each cut is a node of the pad's "rc" extraction, and at 0.34 um
    # they nearly doubled the CPU time of a zap.
    set bus 14000
    cosyguard::clamp_nfet -name rc_clamp_mclamp -fingers 8 -blocks 8 -rows 2 -width 23.5 -length 1 \
        -bus_width [expr {$bus / 1000.0}] -body_pitch 1.7
    set arrays {
        mp3  p 60 20  0.5 4
        mpl  p 2  0.5 20  2
        mpk  p 6  33.35 0.5 2
        mp1  p 2  5   0.5 2
        mpf  p 2  0.5 2   2
        mp2  p 2  10  0.5 2
        mn3  n 2  5   1   2
        mnk  n 8  10  0.5 2
        mn2  n 4  10  0.5 2
        mns  n 2  2   0.5 2
        mn1b n 2  2   0.5 2
        mn1  n 2  0.5 4   2
    }
    set boxes [dict create]
    set bounds [dict create]
    set gate_end [dict create]
    foreach {device type fingers width length bus_width} $arrays {
        cosyguard::mos_array -name rc_clamp_$device -type $type -fingers $fingers -width $width \
            -length $length -bus_width $bus_width -ring_pitch 1.7
        select top cell
        dict set boxes $device [lmap value [box values] {expr {$value * 5}}]
        select clear

        # Keep the ring's outer edges and the right end of the gate bars
        set well [expr {$type eq "p" ? 330 : 0}]
        lassign [dict get $boxes $device] x0 y0 x1 y1
        dict set bounds $device [list [expr {$x0 + $well}] [expr {$x1 - $well}]]
        dict set gate_end $device [expr {$cosyguard::mos_side_gap + $fingers * round(($length + 0.41) * 1000)}]
    }

    # Draw the passives with the kit's generators. The snake lengths make
    # Magic extract 633 um and 63.4 um of resistor body.
    foreach {cell width length} {cpk 47.0 47.4 ctrig 15.8 15.8 ckick 15.8 15.8} {
        rc_clamp::kit rc_clamp_$cell sky130_fd_pr__cap_mim_m3_1 [list w $width l $length]
    }
    rc_clamp::kit rc_clamp_rtrig sky130_fd_pr__res_xhigh_po_0p69 {l 16.0 nx 40 snake 1 guard 0}
    rc_clamp::kit rc_clamp_rkick sky130_fd_pr__res_xhigh_po_0p69 {l 15.7 nx 4 snake 1 guard 0}

    # Keep the half size of each resistor, which the kit draws centred
    set resistor_half [dict create]
    foreach cell {rc_clamp_rtrig rc_clamp_rkick} {
        load $cell
        select top cell
        dict set resistor_half $cell [lmap value [lrange [box values] 2 3] {expr {$value * 5}}]
        select clear
    }
    load rc_clamp_mclamp

    # Read the buses of the clamp, which sits at the origin
    set gap $cosyguard::clamp_bus_gap
    set ring_gap $cosyguard::clamp_ring_gap
    set ring 410
    lassign [dict get $cosyguard::pins rc_clamp_mclamp] drain_pin source_pin gate_pin
    lassign [lrange $drain_pin 2 end] dx0 dy0 dx1 dy1
    lassign [lrange $source_pin 2 end] sx0 sy0 sx1 sy1
    lassign [lrange $gate_pin 2 end] gx0 gy0 gx1 gy1
    set s0 [list $sy0 [expr {$sy0 + $bus}]]
    set s1 [list [expr {$sy1 - $bus}] $sy1]
    set d1 [list [expr {$dy1 - $bus}] $dy1]
    set inner_x [expr {$sx0 - $gap - $ring}]
    set bus_left [expr {$ring_gap - 200}]
    set bus_right [expr {$inner_x - $ring_gap + 200}]
    set clamp_top $dy1

    # Place the VDD pfets above the clamp inside latch-up ring A
    set ring_a 800
    set well_gap 1000
    set a_bottom [expr {$clamp_top + 500}]
    lassign [dict get $boxes mp3] p3x0 p3y0 p3x1 p3y1
    lassign [dict get $boxes mpl] plx0 ply0 plx1 ply1
    set py [expr {$a_bottom + $ring_a + $well_gap - $p3y0}]
    set px3 2000
    set pxl [expr {$px3 + $p3x1 + 2500 - $plx0}]
    set a_box [list [expr {$px3 + $p3x0 - $well_gap}] [expr {$a_bottom + $ring_a}] \
        [expr {$pxl + $plx1 + $well_gap}] [expr {$py + max($p3y1, $ply1) + $well_gap}]]
    set a_top [expr {[lindex $a_box 3] + $ring_a}]

    # Stack the spines of the internal nets over the MP3 fingers, clear above
    # the MPL drain bus
    variable spine [dict create]
    variable spans [dict create]
    set level [expr {$py + $ply1 + 1600}]
    foreach net {N2 N1 TRIG K VPK} {
        dict set spine $net $level
        incr level 3000
    }

    # Place the VPK pfets in ring B and the nfets beside it
    set b_bottom [expr {$a_top + 2000}]
    set ry2 [expr {$b_bottom + $ring + 300 - [lindex [dict get $boxes mpk] 1]}]
    set x [expr {7500 + $well_gap}]
    set origins [dict create mp3 [list $px3 $py] mpl [list $pxl $py]]
    set b_high 0
    foreach device {mpk mp1 mpf mp2} {
        lassign [dict get $boxes $device] x0 y0 x1 y1
        dict set origins $device [list [expr {$x - $x0}] $ry2]
        set x [expr {$x - $x0 + $x1 + 2500}]
        set b_high [expr {max($b_high, $y1)}]
    }
    set b_box [list 7500 [expr {$b_bottom + $ring}] [expr {$x - 2500 + $well_gap}] [expr {$ry2 + $b_high + $well_gap}]]
    set x [expr {[lindex $b_box 2] + $ring + 1500}]
    foreach device {mn3 mnk mn2 mns mn1b mn1} {
        lassign [dict get $bounds $device] left right
        dict set origins $device [list [expr {$x - $left}] $ry2]
        set x [expr {$x - $left + $right + 2000}]
    }
    set b_top [expr {[lindex $b_box 3] + $ring}]

    # Place the resistors in ring C above
    set c_bottom [expr {$b_top + 2000}]
    set resistor_bottom [expr {$c_bottom + $ring + 1000}]
    lassign [dict get $resistor_half rc_clamp_rtrig] rtrig_x rtrig_y
    lassign [dict get $resistor_half rc_clamp_rkick] rkick_x rkick_y
    set rtrig_at [list [expr {8000 + 1000 + $rtrig_x}] [expr {$resistor_bottom + $rtrig_y}]]
    set rkick_at [list [expr {[lindex $rtrig_at 0] + $rtrig_x + 1500 + $rkick_x}] [expr {$resistor_bottom + $rkick_y}]]
    set c_box [list 8000 [expr {$c_bottom + $ring}] [expr {[lindex $rkick_at 0] + $rkick_x + 1000}] \
        [expr {$resistor_bottom + 2 * max($rtrig_y, $rkick_y) + 1000}]]

    # Place the capacitors over the clamp, clear of its gate riser
    set cpk_at [list 82750 [expr {[lindex $s0 1] + 1200 + 23700 + 200}]]
    set ctrig_at [list 25000 [expr {$sy1 + 2300 + 7900 + 200}]]
    set ckick_at [list 50000 [lindex $ctrig_at 1]]

    # Draw the latch-up rings
    cosyguard::guard_ring -name rc_clamp_ring_vdd -type p -oxide thick -box [rc_clamp::ring_um $a_box] -width [expr {$ring_a / 1000.0}] -pitch 1.7
    cosyguard::guard_ring -name rc_clamp_ring_vpk -type p -oxide thick -box [rc_clamp::ring_um $b_box] -pitch 1.7
    cosyguard::guard_ring -name rc_clamp_ring_res -type p -oxide thick -box [rc_clamp::ring_um $c_box] -pitch 1.7

    # Place every cell in the top cell
    cosyguard::fresh_cell rc_clamp
    rc_clamp::put rc_clamp_mclamp 0 0
    dict for {device at} $origins { rc_clamp::put rc_clamp_$device {*}$at }
    foreach cell {cpk ctrig ckick} { rc_clamp::put rc_clamp_$cell {*}[set ${cell}_at] }
    foreach cell {rtrig rkick} { rc_clamp::put rc_clamp_$cell {*}[set ${cell}_at] }
    foreach cell {ring_vdd ring_vpk ring_res} { rc_clamp::put rc_clamp_$cell 0 0 }

    # Cover the drain and source joins of the clamp with metal3 for the zap current
    cosyguard::rect metal3 $dx0 $dy0 $dx1 $dy1
    rc_clamp::via_fill via2 $dx0 $dy0 $dx1 $dy1 500
    cosyguard::rect metal3 $sx0 $sy0 $sx1 $sy1
    rc_clamp::via_fill via2 $sx0 $sy0 $sx1 $sy1 500

    # Tie the clamp rings to the source buses below them
    foreach low [list [lindex $s0 1] [lindex $s1 1]] {
        cosyguard::rect metal1 -$ring [expr {$low - 2600}] [expr {$inner_x + $ring}] [expr {$low + $gap}]
        cosyguard::rect via1 [expr {$bus_left + 200}] [expr {$low - 2400}] [expr {$bus_right - 200}] [expr {$low - 600}]
    }

    # Run VSS up the right edge to ring A
    lassign $a_box ax0 ay0 ax1 ay1
    cosyguard::rect metal2 $sx0 $sy1 $sx1 $a_top
    rc_clamp::via_fill via1 $ax1 $a_bottom [expr {$ax1 + $ring_a}] $a_top 150

    # Widen the clamp gate over its first block and run it up to the MP3 drain bus
    lassign [rc_clamp::port rc_clamp_mp3 D] mx0 my0 mx1 my1
    set riser_low [expr {[lindex $s0 1] + $gap + $ring + $ring_gap + 300}]
    cosyguard::rect metal3 625 $riser_low 2400 [expr {$gy1 + 1000}]
    cosyguard::rect metal3 625 $gy0 6300 [expr {$gy1 + 1000}]
    cosyguard::rect metal3 3300 $gy0 6300 $my1
    rc_clamp::via_fill via2 3300 $my0 6300 $my1 150
    rc_clamp::name GATE metal3 3300 $gy1 6300 [expr {$gy1 + 1000}]

    # Join the VDD pfet sources to the top drain bus of the clamp
    foreach device {mp3 mpl} {
        lassign [rc_clamp::port rc_clamp_$device S] x0 y0 x1 y1
        cosyguard::rect metal2 $x0 $clamp_top [expr {min($x1, $bus_right)}] $y0
    }

    # Tie every pfet ring to its source bus
    foreach device {mp3 mpl mpk mp1 mpf mp2} {
        lassign [dict get $origins $device] ox oy
        lassign [dict get $bounds $device] left right
        lassign [rc_clamp::port rc_clamp_$device S] x0 y0 x1 y1
        cosyguard::rect metal1 [expr {$ox + $left}] $y0 [expr {$ox + $right}] [expr {$oy - $ring}]
        rc_clamp::via_fill via1 $x0 $y0 $x1 $y1 100
    }

    # Tie every nfet ring to ring A, and the sources on VSS with it
    foreach device {mn3 mnk mn2 mns mn1b mn1} {
        lassign [dict get $origins $device] ox oy
        lassign [dict get $bounds $device] left right
        cosyguard::rect metal1 [expr {$ox + $left}] $ay1 [expr {$ox + $right}] [expr {$oy - $ring}]
        if {$device ne "mn1b"} {
            lassign [rc_clamp::port rc_clamp_$device S] x0 y0 x1 y1
            rc_clamp::via_fill via1 $x0 $y0 $x1 $y1 100
        }
    }

    # Join rings A, B and C on metal1
    lassign $b_box bx0 by0 bx1 by1
    lassign $c_box cx0 cy0 cx1 cy1
    cosyguard::rect metal1 [expr {$bx0 - $ring}] $a_top [expr {$bx1 + $ring}] $b_bottom
    cosyguard::rect metal1 [expr {$cx0 - $ring}] [expr {$by1 + $ring}] [expr {$bx1 + $ring}] $c_bottom

    # Join the VPK pfet sources into one rail
    lassign [rc_clamp::port rc_clamp_mpk S] vx0 vy0 vx1 vy1
    set rail_right [lindex [rc_clamp::port rc_clamp_mp2 S] 2]
    cosyguard::rect metal2 $vx0 $vy0 $rail_right $vy1
    set rail_y [rc_clamp::middle $vy0 $vy1]

    # Tie the MPK gate to its source
    lassign [dict get $origins mpk] ox oy
    set bar_top [expr {$oy + $cosyguard::mos_ring_gap + $cosyguard::mos_bar}]
    rc_clamp::stack 1 2 [expr {$ox + 550}] [expr {$bar_top - $cosyguard::mos_bar / 2}]
    cosyguard::rect metal2 [expr {$ox + 250}] $vy0 [expr {$ox + 850}] $bar_top
    cosyguard::rect metal2 [expr {$ox + 250}] $vy0 $vx0 $vy1

    # Tie the MPL gate to VSS through the trunk
    lassign [dict get $origins mpl] ox oy
    lassign [rc_clamp::port rc_clamp_mpl G] x0 y0 x1 y1
    set bar [rc_clamp::middle $y0 $y1]
    set x [expr {$ox + [dict get $gate_end mpl] - 350}]
    rc_clamp::stack 1 2 $x $bar
    rc_clamp::horizontal metal2 $bar [expr {$x - 300}] [expr {$sx0 + 1000}] 600

    # Join NB between the MNS drain and the MN1B source through the gap between them
    lassign [rc_clamp::port rc_clamp_mns D] nx0 ny0 nx1 ny1
    lassign [rc_clamp::port rc_clamp_mn1b S] tx0 ty0 tx1 ty1
    set gap_x [rc_clamp::middle [expr {[lindex [dict get $origins mns] 0] + [lindex [dict get $bounds mns] 1]}] \
        [expr {[lindex [dict get $origins mn1b] 0] + [lindex [dict get $bounds mn1b] 0]}]]
    cosyguard::rect metal2 [expr {$nx1 - 100}] $ny0 [expr {$gap_x + 300}] $ny1
    cosyguard::rect metal2 [expr {$gap_x - 300}] $ty0 [expr {$gap_x + 300}] $ny1
    cosyguard::rect metal2 [expr {$gap_x - 300}] $ty0 [expr {$tx0 + 100}] $ty1

    # Drop each gate to its net's spine
    foreach {device net} {mp3 N2 mp1 TRIG mpf N2 mp2 N1 mn3 N2 mnk K mn2 N1 mns N2 mn1b TRIG mn1 TRIG} {
        lassign [dict get $origins $device] ox oy
        lassign [rc_clamp::port rc_clamp_$device G] x0 y0 x1 y1
        set bar [rc_clamp::middle $y0 $y1]
        rc_clamp::stack 1 3 [expr {$ox + 550}] $bar
        rc_clamp::drop $net [expr {$ox + 550}] $bar
    }

    # Drop each drain to its net's spine
    foreach {device net} {mpl N2 mp1 N1 mpf N1 mp2 N2 mnk N2 mn2 N2 mn1b N1 mn1 N1} {
        lassign [rc_clamp::port rc_clamp_$device D] x0 y0 x1 y1
        set bar [rc_clamp::middle $y0 $y1]
        rc_clamp::stack 2 3 [expr {$x0 + 750}] $bar
        rc_clamp::drop $net [expr {$x0 + 750}] $bar
    }

    # Drop the VPK rail to its spine
    rc_clamp::stack 2 3 [expr {$vx0 + 2250}] $rail_y
    rc_clamp::drop VPK [expr {$vx0 + 2250}] $rail_y

    # Drop the MPK drain to the MP3 source bus and the MN3 drain to the MP3 drain bus
    foreach {device target} {mpk S mn3 D} {
        lassign [rc_clamp::port rc_clamp_$device D] x0 y0 x1 y1
        lassign [rc_clamp::port rc_clamp_mp3 $target] tx0 ty0 tx1 ty1
        set x [expr {$x0 + 750}]
        set top [rc_clamp::middle $y0 $y1]
        set bottom [rc_clamp::middle $ty0 $ty1]
        rc_clamp::stack 2 3 $x $top
        rc_clamp::stack 2 3 $x $bottom
        rc_clamp::vertical metal3 $x $top $bottom 500
    }

    # Contact the resistor ends and tie the VSS end of RKICK to ring C. The
    # kit puts both end contacts of an even snake, 0.69 um by 2.16 um, at its
    # lower corners.
    foreach {cell net_left net_right} {rtrig VPK TRIG rkick VSS K} {
        lassign [set ${cell}_at] rx ry
        lassign [dict get $resistor_half rc_clamp_$cell] hx hy
        foreach side {left right} x0 [list [expr {$rx - $hx}] [expr {$rx + $hx - 690}]] {
            set net [set net_$side]
            set y0 [expr {$ry - $hy}]
            cosyguard::rect locali $x0 $y0 [expr {$x0 + 690}] [expr {$y0 + 2160}]
            cosyguard::rect viali [expr {$x0 + 145}] [expr {$y0 + 200}] [expr {$x0 + 545}] [expr {$y0 + 1960}]
            cosyguard::rect metal1 $x0 $y0 [expr {$x0 + 690}] [expr {$y0 + 2160}]
            if {$net eq "VSS"} {
                cosyguard::rect metal1 $x0 $cy0 [expr {$x0 + 690}] $y0
            } else {
                set x [expr {$x0 + 345}]
                set y [expr {$y0 + 1080}]
                rc_clamp::stack 1 5 $x $y
                rc_clamp::bridge $net $x $y
            }
        }
    }

    # Contact the capacitor plates. The kit draws the metal3 plate 0.2 um
    # outside the MIM and the metal4 top plate 0.195 um inside it, shifted
    # 0.73 um to the left.
    foreach {cell side bus net} [list cpk 47400 $s0 VPK ctrig 15800 $s1 TRIG ckick 15800 $d1 K] {
        lassign [set ${cell}_at] kx ky
        lassign $bus t0 t1
        set half [expr {$side / 2}]
        set flange [expr {$cell eq "cpk" ? 15000 : 5000}]

        # Extend the bottom plate over the bus and via it down
        if {$t0 > $ky} {
            cosyguard::rect metal3 [expr {$kx - $flange}] [expr {$ky + $half - 300}] [expr {$kx + $flange}] [expr {$t1 - 500}]
        } else {
            cosyguard::rect metal3 [expr {$kx - $flange}] [expr {$t0 + 500}] [expr {$kx + $flange}] [expr {$ky - $half + 300}]
        }
        cosyguard::rect via2 [expr {$kx - $flange + 500}] [expr {$t0 + 600}] [expr {$kx + $flange - 500}] [expr {$t1 - 600}]

        # Take the top plate out on a metal4 tab and up to the spine
        set tab_x [expr {$kx - 730}]
        set tab_top [expr {$ky + $half + 2800}]
        cosyguard::rect metal4 [expr {$tab_x - 1000}] [expr {$ky + $half - 695}] [expr {$tab_x + 1000}] $tab_top
        rc_clamp::stack 4 5 $tab_x [expr {$tab_top - 800}]
        rc_clamp::bridge $net $tab_x [expr {$tab_top - 800}]
    }

    # Draw the spines and name the internal nets on them
    dict for {net level} $spine {
        set xs [lsort -integer [dict get $spans $net]]
        set x0 [expr {[lindex $xs 0] - 1000}]
        set x1 [expr {[lindex $xs end] + 1000}]
        rc_clamp::horizontal metal4 $level $x0 $x1 800
        rc_clamp::name $net metal4 $x0 [expr {$level - 400}] [expr {$x0 + 1000}] [expr {$level + 400}]
    }

    # Label the supply ports on the joins
    cosyguard::pin VDD metal3 $dx0 $dy0 $dx1 $dy1
    cosyguard::pin VSS metal3 $sx0 $sy0 $sx1 $sy1
}

rc_clamp::draw
