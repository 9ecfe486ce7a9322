# Protected antenna pad

namespace eval esd_pad {
    # Via cut, lower pad and upper pad of each via level, in nm
    variable vias {
        1 {via1 400 metal1 600 metal2 600}
        2 {via2 400 metal2 600 metal3 600}
        3 {via3 400 metal3 600 metal4 600}
        4 {via4 1200 metal4 1600 metal5 2000}
    }
}

# Take the bounding box of a built cell in nm
proc esd_pad::bounds {cell} {
    load $cell
    select top cell
    set box [lmap value [box values] {expr {$value * 5}}]
    select clear
    return $box
}

# Place a built cell with its origin at x y (nm) in the edit cell
proc esd_pad::put {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum [expr {$x / 1000.0}]] [format %.3fum [expr {$y / 1000.0}]]
}

# Find a port of a cell placed at x y, in top-cell nm
proc esd_pad::port {cell name x y} {
    foreach pin [dict get $cosyguard::pins $cell] {
        lassign $pin label layer x0 y0 x1 y1
        if {$label eq $name} {
            return [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
        }
    }
    error "esd_pad: $cell has no port $name"
}

# Paint a square centred at x y
proc esd_pad::square {layer x y size} {
    set half [expr {$size / 2}]
    cosyguard::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack single vias from metal level low up to metal level high at x y
proc esd_pad::stack {low high x y} {
    variable vias
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $vias $level] cut size lower lower_pad upper upper_pad
        square $lower $x $y $lower_pad
        square $upper $x $y $upper_pad
        square $cut $x $y $size
    }
}

# Cover a box with plates from metal level low to high, joined by via
# arrays inset from its edges
proc esd_pad::plates {low high x0 y0 x1 y1 inset} {
    for {set level $low} {$level <= $high} {incr level} {
        cosyguard::rect [expr {$level == 1 ? "metal1" : "metal$level"}] $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        cosyguard::rect via$level [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Paint a wire of a width between two points on one axis
proc esd_pad::wire {layer x0 y0 x1 y1 width} {
    set half [expr {$width / 2}]
    cosyguard::rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# Take the centre of a span, rounded down to the 5 nm grid
proc esd_pad::middle {low high} {
    return [expr {($low + $high) / 10 * 5}]
}

# Draw the whole cell around the built rail clamp, which sits at the origin
proc esd_pad::draw {} {
    lassign [dict get $cosyguard::pins rc_clamp] clamp_vdd clamp_vss
    lassign [lrange $clamp_vdd 2 end] vdd_x0 vdd_y0 vdd_x1 vdd_y1
    lassign [lrange $clamp_vss 2 end] vss_x0 vss_y0 vss_x1 vss_y1
    set clamp_bottom [lindex [esd_pad::bounds rc_clamp] 1]

    # Build the diode arrays, with 10 um buses for the zap current, and the series resistor
    set bus 10000
    set bus_um [expr {$bus / 1000.0}]
    cosyguard::diode_pd2nw_array -name esd_pad_dup -fingers 10 -width 0.85 -length 30 -ring_width 0.75 -bus_width $bus_um
    cosyguard::diode_pw2nd_array -name esd_pad_ddn -fingers 10 -width 0.85 -length 30 -ring_width 0.75 -bus_width $bus_um
    cosyguard::diode_pd2nw_array -name esd_pad_dup2 -fingers 2 -width 0.5 -length 14
    cosyguard::diode_pw2nd_array -name esd_pad_ddn2 -fingers 1 -width 0.5 -length 28
    cosyguard::fresh_cell esd_pad_rser
    sky130::sky130_fd_pr__res_high_po_5p73_draw [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] {l 7.7}]
    foreach cell {esd_pad_dup esd_pad_ddn esd_pad_dup2 esd_pad_ddn2} {
        set box($cell) [esd_pad::bounds $cell]
    }

    # Place DDN under the clamp, its cathode bus 5.3 um below the clamp
    lassign $box(esd_pad_ddn) nx0 ny0 nx1 ny1
    set ddn_x -5000
    set ddn_y [expr {$clamp_bottom - 5300 - $ny1}]

    # Place DUP beside the clamp's VDD bus, high enough for the strap below
    # it to land on the bus, with DUP2 on its far side in the same latch-up
    # ring. Their n+ ring bottoms line up for the joint.
    lassign $box(esd_pad_dup) ux0 uy0 ux1 uy1
    lassign $box(esd_pad_dup2) wx0 - wx1
    set sub_gap 1000
    set ring_gap 1000
    set ring 1000
    set dup_x [expr {$vdd_x0 - 5700 - $ring - $ring_gap - $ux1}]
    set dup_y [expr {$vdd_y0 + 24000}]
    set dup2_x [expr {$dup_x + $ux0 - $sub_gap - $wx1}]
    set dup2_y $dup_y
    set latch_box [list [expr {$dup2_x + $wx0 - $ring_gap}] [expr {$dup_y + $uy0 - $ring_gap}] \
        [expr {$dup_x + $ux1 + $ring_gap}] [expr {$dup_y + $uy1 + $ring_gap}]]
    cosyguard::guard_ring -name esd_pad_latchup -type p \
        -box [lmap value $latch_box {format %.3f [expr {$value / 1000.0}]}] -width [expr {$ring / 1000.0}]
    lassign $latch_box lx0 ly0 lx1 ly1

    # Place DDN2 beside DDN on the same VSS band
    set ddn2_x [expr {$ddn_x + $nx0 - 10000 - [lindex $box(esd_pad_ddn2) 2]}]
    set ddn2_y $ddn_y

    # Place the bond pad left of the latch-up ring, level with DUP's anode bus
    lassign [esd_pad::port esd_pad_dup A $dup_x $dup_y] ax0 ay0 ax1 ay1
    set side 60000
    set pad_x1 [expr {$lx0 - $ring - 2500}]
    set pad_x0 [expr {$pad_x1 - $side}]
    set pad_y0 20000
    set pad_y1 [expr {$pad_y0 + $side}]
    set neck 12000

    # Place RSER under the pad's lower neck
    set rser_x [expr {$pad_x1 - $neck / 2}]
    set rser_y 5000

    # Place every cell in the top cell
    cosyguard::fresh_cell esd_pad
    esd_pad::put rc_clamp 0 0
    esd_pad::put esd_pad_ddn $ddn_x $ddn_y
    esd_pad::put esd_pad_ddn2 $ddn2_x $ddn2_y
    esd_pad::put esd_pad_dup $dup_x $dup_y
    esd_pad::put esd_pad_dup2 $dup2_x $dup2_y
    esd_pad::put esd_pad_latchup 0 0
    esd_pad::put esd_pad_rser $rser_x $rser_y

    # Draw the bond pad. The kit's rule deck sets no enclosure of the
    # passivation opening, so the glass keeps the 2.7 um inside the metal5
    # that the kit's bare pad cell uses. The kit's technology file locks
    # glass, and Magic drops paint on a locked layer without a message.
    set glass_inset 2700
    cosyguard::rect metal5 $pad_x0 $pad_y0 $pad_x1 $pad_y1
    tech unlock glass
    cosyguard::rect glass [expr {$pad_x0 + $glass_inset}] [expr {$pad_y0 + $glass_inset}] \
        [expr {$pad_x1 - $glass_inset}] [expr {$pad_y1 - $glass_inset}]
    tech lock glass
    cosyguard::pin PAD metal5 [expr {$pad_x0 + $glass_inset}] [expr {$pad_y0 + $glass_inset}] \
        [expr {$pad_x1 - $glass_inset}] [expr {$pad_y1 - $glass_inset}]

    # Run PAD on metal5 up to DUP's anode bus and down to DDN's cathode bus
    lassign [esd_pad::port esd_pad_ddn C $ddn_x $ddn_y] cx0 cy0 cx1 cy1
    set neck_x0 [expr {$pad_x1 - $neck}]
    cosyguard::rect metal5 $neck_x0 $pad_y1 $pad_x1 $ay1
    cosyguard::rect metal5 $neck_x0 $ay0 $ax1 $ay1
    cosyguard::rect metal5 $neck_x0 $cy0 $pad_x1 $pad_y0
    cosyguard::rect metal5 $neck_x0 $cy0 $cx1 $cy1

    # Drop PAD onto both buses through merged via arrays
    esd_pad::plates 2 5 $ax0 $ay0 $ax1 $ay1 500
    esd_pad::plates 2 5 $cx0 $cy0 $cx1 $cy1 500

    # Join the n+ rings of DUP and DUP2 on a metal2 plate below them, kept
    # 0.28 um from the finger straps as wide metal. Each n+ ring ends inside
    # the cell's edge by the well margin, the 0.27 um gap and the p+ ring.
    set joint_depth 17000
    set dup_ring 750
    set small_ring 410
    set joint_x0 [expr {$dup2_x - $small_ring}]
    set joint_x1 [expr {$dup_x + $ux1 - 180 - 270 - $dup_ring}]
    set joint_y0 [expr {$dup_y - $joint_depth}]
    cosyguard::rect metal2 $joint_x0 $joint_y0 $joint_x1 [expr {$dup_y - 10}]
    cosyguard::rect via1 [expr {$dup_x - $dup_ring + 150}] [expr {$dup_y - $dup_ring / 2 - 130}] \
        [expr {$joint_x1 - 150}] [expr {$dup_y - $dup_ring / 2 + 130}]
    cosyguard::rect via1 [expr {$dup2_x - $small_ring + 100}] [expr {$dup_y - 335}] \
        [expr {$dup2_x + $wx1 - 180 - 270 - $small_ring - 100}] [expr {$dup_y - 75}]

    # Run the one VDD strap on metal3 from the joint under DUP to the
    # clamp's VDD bus. Removing this strap alone must open DUP and DUP2
    # from VDD, so nothing else may join the two.
    set strap_y0 [expr {$joint_y0 + 500}]
    set strap_y1 [expr {$dup_y - 1000}]
    cosyguard::rect metal3 [expr {$dup_x - $dup_ring}] $strap_y0 [expr {$vdd_x0 + 7000}] $strap_y1
    cosyguard::rect via2 [expr {$dup_x - $dup_ring + 500}] [expr {$strap_y0 + 500}] \
        [expr {$joint_x1 - 500}] [expr {$strap_y1 - 500}]

    # Tie the outer p+ rings of DUP and DUP2 to the latch-up ring
    set tie_y0 [expr {$dup_y + 5000}]
    set tie_y1 [expr {$dup_y + 25000}]
    cosyguard::rect metal1 [expr {$dup2_x + $wx1}] $tie_y0 [expr {$dup_x + $ux0}] $tie_y1
    cosyguard::rect metal1 $lx0 $tie_y0 [expr {$dup2_x + $wx0}] $tie_y1
    cosyguard::rect metal1 [expr {$dup_x + $ux1}] $tie_y0 $lx1 $tie_y1

    # Lay the VSS band under DDN and DDN2 on metal2 and metal3, and via
    # it down onto their ring bottoms. Metal1 is left out of the band,
    # because a band merged into the rings would be wide metal, which
    # needs 0.28 um to the fingers where the rings leave 0.27 um.
    set band_x0 [expr {$lx0 - $ring}]
    set band_y0 [expr {$ddn_y + $ny0 - 16000}]
    set band_y1 [expr {$ddn_y - 10}]
    esd_pad::plates 2 3 $band_x0 $band_y0 $vss_x1 $band_y1 300
    cosyguard::rect via1 [expr {$ddn_x + $nx0 + 150}] [expr {$ddn_y + $ny0 + 150}] \
        [expr {$ddn_x + $nx1 - 150}] [expr {$ddn_y - 150}]
    cosyguard::rect via1 [expr {$ddn2_x - $small_ring + 100}] [expr {$ddn_y - 335}] \
        [expr {$ddn2_x + [lindex $box(esd_pad_ddn2) 2] - 100}] [expr {$ddn_y - 75}]

    # Rise from the band to the clamp's VSS bus on metal2 and metal3
    set riser_top [expr {$vss_y0 + 20000}]
    cosyguard::rect metal2 $vss_x0 $band_y0 $vss_x1 $riser_top
    cosyguard::rect metal3 $vss_x0 $band_y0 $vss_x1 $riser_top

    # Drop the latch-up ring to the band on metal1
    cosyguard::rect metal1 [expr {$lx0 - $ring}] $band_y0 $lx0 [expr {$ly0 - $ring}]
    cosyguard::rect via1 [expr {$lx0 - $ring + 150}] [expr {$band_y0 + 300}] [expr {$lx0 - 150}] [expr {$band_y1 - 300}]

    # Contact RSER's ends: PAD up to the neck, CORE down to metal4
    set rser_end [esd_pad::middle 3825 5870]
    esd_pad::stack 1 5 $rser_x [expr {$rser_y + $rser_end}]
    set core_y [expr {$rser_y - $rser_end}]
    esd_pad::stack 1 4 $rser_x $core_y

    # Run CORE on metal4 to the anode bus of DUP2 and the cathode bus of DDN2
    lassign [esd_pad::port esd_pad_dup2 A $dup2_x $dup2_y] px0 py0 px1 py1
    lassign [esd_pad::port esd_pad_ddn2 C $ddn2_x $ddn2_y] qx0 qy0 qx1 qy1
    set up_x [esd_pad::middle $px0 $px1]
    set up_y [esd_pad::middle $py0 $py1]
    set down_x [esd_pad::middle $qx0 $qx1]
    set down_y [esd_pad::middle $qy0 $qy1]
    esd_pad::stack 2 4 $up_x $up_y
    esd_pad::stack 2 4 $down_x $down_y
    esd_pad::wire metal4 $rser_x $core_y $down_x $core_y 1000
    esd_pad::wire metal4 $up_x $core_y $up_x $up_y 1000
    esd_pad::wire metal4 $down_x $core_y $down_x $down_y 1000
    cosyguard::pin CORE metal4 [expr {$up_x + 2000}] [expr {$core_y - 500}] [expr {$up_x + 6000}] [expr {$core_y + 500}]

    # Label the supply ports on the clamp's buses
    set label_y [expr {$vdd_y1 - 20000}]
    cosyguard::rect metal3 $vdd_x0 $label_y $vdd_x1 [expr {$label_y + 14000}]
    cosyguard::pin VDD metal3 $vdd_x0 $label_y $vdd_x1 [expr {$label_y + 14000}]
    cosyguard::pin VSS metal3 $vss_x0 $band_y0 $vss_x1 [expr {$band_y0 + 14000}]
}

# Build the rail clamp and its subcells, then the pad around it
source [file join [file dirname [info script]] rc_clamp.tcl]
esd_pad::draw
