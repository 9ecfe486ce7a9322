# Diode finger arrays inside a tap ladder

namespace eval cosyguard {
    variable diode_table {
        {fingers         int  1     200   {}}
        {width           um   0.5   10    {}}
        {length          um   1     100   {}}
        {spacing         um   0.27  2     0.27}
        {finger_contacts int  0     10000 0}
        {ring_width      um   0.41  5     0.41}
        {ring_pitch      um   0.34  20    0.34}
        {bus_width       um   0.5   50    2}
    }
}

# Check diode array parameters; finger_contacts 0 means every contact that fits
proc cosyguard::diode_params {cell argv} {
    variable diode_table
    variable licon
    variable licon_pitch
    set p [params $cell $diode_table $argv]
    set most [fit [expr {[dict get $p length] - 160}] $licon $licon_pitch]
    set count [dict get $p finger_contacts]
    if {$count == 0} {
        dict set p finger_contacts $most
    } else {
        check_range $cell finger_contacts $count 1 $most
    }
    return $p
}

# Junction area, perimeter and the diffusion contacts of each terminal that
# the array will draw: finger_cuts on the fingers, tap_cuts on the ladder
# stripes and its ring
proc cosyguard::diode_geometry {kind p} {
    variable licon
    variable licon_pitch
    dict with p {}
    set area [expr {$fingers * $width * $length / 1.0e6}]
    set perimeter [expr {$fingers * 2 * ($width + $length) / 1000.0}]
    set columns [llength [columns 60 [expr {$width - 60}] $licon $licon_pitch]]
    set pitch [expr {$width + 2 * $spacing + $ring_width}]
    set inner_x [expr {$fingers * $pitch - $ring_width}]
    set inner_y [expr {$length + 2 * $spacing}]
    set stripe_columns [llength [columns 60 [expr {$ring_width - 60}] $licon $ring_pitch]]
    set stripe_cuts [fit [expr {$inner_y - 160}] $licon $ring_pitch]
    set ring [expr {$kind eq "n" ? "p" : "n"}]
    set ring_cuts [ring_cuts $ring thin [list 0 0 $inner_x $inner_y] $ring_width $ring_pitch]
    return [dict create area_um2 $area perimeter_um $perimeter \
        finger_cuts [expr {$fingers * $columns * $finger_contacts}] \
        tap_cuts [expr {($fingers - 1) * $stripe_columns * $stripe_cuts + $ring_cuts}]]
}

# Draw the fingers, the tap ladder and its ring into the edit cell, all in nm.
# kind is n (n+ fingers, p+ ladder) or p (p+ fingers in n-well, n+ ladder).
# Returns the inner box, the outer box of the ring and the finger x spans.
proc cosyguard::draw_diode_fingers {kind p} {
    variable licon
    variable licon_pitch
    variable mcon
    variable mcon_pitch
    variable wide_metal
    variable wide_metal_space
    dict with p {}
    if {$kind eq "n"} {
        set finger ndiode; set finger_cut ndiodec
        set tap psubdiff; set tap_cut psubdiffc; set ring p
    } else {
        set finger pdiode; set finger_cut pdiodec
        set tap nsubdiff; set tap_cut nsubdiffc; set ring n
    }
    set pitch [expr {$width + 2 * $spacing + $ring_width}]
    set inner_x [expr {$fingers * $pitch - $ring_width}]
    set inner_y [expr {$length + 2 * $spacing}]
    set y0 $spacing
    set y1 [expr {$spacing + $length}]

    # Pull the finger metal1 back to 0.28 um from the ladder when the finger
    # or the ring is wider than 3 um (met1.3b), because the diffusion gap
    # may be as small as 0.27 um
    set inset 0
    if {min($width, $length) > $wide_metal || $ring_width > $wide_metal} {
        set inset [expr {max(0, $wide_metal_space - $spacing)}]
    }

    # Draw each finger with its contacts, li, metal1 and via1
    set spans {}
    for {set i 0} {$i < $fingers} {incr i} {
        set x0 [expr {$spacing + $i * $pitch}]
        set x1 [expr {$x0 + $width}]
        lappend spans [list $x0 $x1]
        rect $finger $x0 $y0 $x1 $y1
        foreach x [columns [expr {$x0 + 60}] [expr {$x1 - 60}] $licon $licon_pitch] {
            cut_column $finger_cut $x [expr {$y0 + 80}] [expr {$y1 - 80}] $licon $licon_pitch $finger_contacts
        }
        rect locali $x0 $y0 $x1 $y1
        foreach x [columns [expr {$x0 + 60}] [expr {$x1 - 60}] $mcon $mcon_pitch] {
            rect viali $x [expr {$y0 + $inset + 60}] [expr {$x + $mcon}] [expr {$y1 - $inset - 60}]
        }
        set m0 [expr {$x0 + $inset}]
        set m1 [expr {$x1 - $inset}]
        rect metal1 $m0 [expr {$y0 + $inset}] $m1 [expr {$y1 - $inset}]
        rect via1 [expr {$m0 + 30}] [expr {$y0 + $inset + 30}] [expr {$m1 - 30}] [expr {$y1 - $inset - 30}]
    }

    # Draw the tap stripes between fingers, joined to the ring, with their
    # cuts at the ring pitch both ways
    set via_pitch [expr {max($ring_pitch, $mcon_pitch)}]
    for {set i 0} {$i < $fingers - 1} {incr i} {
        set x0 [expr {($i + 1) * $pitch - $ring_width}]
        set x1 [expr {$x0 + $ring_width}]
        foreach layer [list $tap locali metal1] { rect $layer $x0 0 $x1 $inner_y }
        foreach x [columns [expr {$x0 + 60}] [expr {$x1 - 60}] $licon $ring_pitch] {
            foreach piece [pitch_pieces 80 [expr {$inner_y - 80}] $licon $ring_pitch $licon_pitch] {
                rect $tap_cut $x [lindex $piece 0] [expr {$x + $licon}] [lindex $piece 1]
            }
        }
        foreach x [columns [expr {$x0 + 60}] [expr {$x1 - 60}] $mcon $via_pitch] {
            foreach piece [pitch_pieces 80 [expr {$inner_y - 80}] $mcon $via_pitch $mcon_pitch] {
                rect viali $x [lindex $piece 0] [expr {$x + $mcon}] [lindex $piece 1]
            }
        }
    }

    # Close the ladder with its ring
    set outer [draw_guard_ring $ring thin [list 0 0 $inner_x $inner_y] $ring_width $ring_pitch]
    return [list [list 0 0 $inner_x $inner_y] $outer $spans]
}

# Run a metal2 strap over each finger up to a bus above top; label the bus
# and return its box. The straps keep to the finger width, because any wider
# metal on the finger net only adds capacitance to the well or substrate.
proc cosyguard::draw_finger_bus {spans p top port} {
    dict with p {}
    set bus0 [expr {$top + 300}]
    set bus1 [expr {$bus0 + $bus_width}]
    set left [lindex $spans 0 0]
    set right [lindex $spans end 1]
    foreach span $spans {
        rect metal2 [lindex $span 0] $spacing [lindex $span 1] $bus1
    }
    rect metal2 $left $bus0 $right $bus1
    pin $port metal2 $left $bus0 $right $bus1
    return [list $left $bus0 $right $bus1]
}
