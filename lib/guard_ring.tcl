# Closed p+ or n+ guard ring

namespace eval cosyguard {
    variable guard_ring_table {
        {type   enum {p n}          {}     {}}
        {oxide  enum {thin thick}   {}     thin}
        {box    box  {}             {}     {}}
        {width  um   0.29           20     0.41}
        {pitch  um   0.34           20     0.34}
    }
}

# Layers and the n-well enclosure of each kind of ring
proc cosyguard::ring_layers {type oxide} {
    set prefix [expr {$oxide eq "thick" ? "mv" : ""}]
    set well [expr {$oxide eq "thick" ? 330 : 180}]
    if {$type eq "p"} {
        return [list ${prefix}psubdiff ${prefix}psubdiffc 0]
    }
    return [list ${prefix}nsubdiff ${prefix}nsubdiffc $well]
}

# Reach of a ring's n-well outside and inside its tap, in nm. The well
# reaches inward past its enclosure where the ring is too narrow for the
# n-well's minimum width of 0.84 um (nwell.1).
proc cosyguard::ring_well {type oxide width} {
    set well [lindex [ring_layers $type $oxide] 2]
    if {$well == 0} { return {0 0} }
    return [list $well [expr {max($well, 840 - $width - $well)}]]
}

# Reach in nm of a thick-oxide p+ ring's hvi inside its inner edge. The GDS
# output grows the tap by 0.185 um and then widens a region narrower than
# 0.84 um to that width on both sides, rounded up to the 5 nm grid.
proc cosyguard::ring_hvi {width} {
    set short [expr {max(0, 840 - $width - 370)}]
    return [expr {185 + ($short + 9) / 10 * 5}]
}

# Check the parameters of a ring; the inner box is four numbers in um
proc cosyguard::guard_ring_params {argv} {
    variable guard_ring_table
    if {[llength $argv] % 2 != 0} {
        error "guard_ring: parameters must come in -name value pairs, got '$argv'"
    }
    set table {}
    set known {}
    foreach row $guard_ring_table {
        lappend known -[lindex $row 0]
        if {[lindex $row 0] ne "box"} { lappend table $row }
    }
    set rest {}
    set boxvalue ""
    set seen 0
    foreach {key value} $argv {
        if {$key ni $known} {
            error "guard_ring: unknown parameter '$key'; allowed: [join $known {, }]"
        }
        if {$key eq "-box"} {
            set boxvalue $value
            set seen 1
        } else {
            lappend rest $key $value
        }
    }
    if {!$seen} {
        error "guard_ring: missing parameter -box ([box_text])"
    }
    set p [params guard_ring $table $rest]
    dict set p box [check_box guard_ring box $boxvalue]
    return $p
}

# Describe the allowed form of an inner box
proc cosyguard::box_text {} {
    return "four lengths in um, x0 y0 x1 y1, each from -5000 to 5000 on the 0.005 um grid with x1 - x0 and y1 - y0 at least 0.3 and an area of at least 0.14 um2"
}

# Check an inner box of four lengths in um and return it in nm
proc cosyguard::check_box {cell name value} {
    set message "$cell: -$name must be [box_text], got '$value'"
    if {[catch {llength $value} count] || $count != 4} { error $message }
    set result {}
    foreach coordinate $value {
        if {[catch {check_value $cell $name um -5000 5000 $coordinate} nm]} {
            error $message
        }
        lappend result $nm
    }
    lassign $result x0 y0 x1 y1
    if {$x1 - $x0 < 300 || $y1 - $y0 < 300} { error $message }

    # Keep the hole of the metal1 ring at 0.14 um2 or more (m1.7), which
    # only KLayout's deck checks
    if {($x1 - $x0) * ($y1 - $y0) < 140000} { error $message }
    return $result
}

# Offsets of the cut rows across one side of a ring, measured from the
# ring's inner edge to each row's near edge. The first row keeps 0.12 um from
# the inner edge whatever the width, so that a wide ring keeps its taps as
# close to the devices inside as a narrow one (latch-up rule LU.2), and more
# rows follow outward at the pitch while they fit.
proc cosyguard::ring_rows {width size step} {
    set margin [expr {min(120, ($width - $size) / 2 / 5 * 5)}]
    set result {}
    for {set offset $margin} {$offset + $size + $margin <= $width} {incr offset $step} {
        lappend result $offset
    }
    return $result
}

# Contact and mcon cuts of a ring as {layer x0 y0 x1 y1} pieces. Rows run
# the full length of the top and bottom sides; the side columns stop one
# pitch short of the innermost rows, clear of the corners.
proc cosyguard::ring_cut_pieces {cut box width pitch} {
    variable licon
    variable licon_pitch
    variable mcon
    variable mcon_pitch
    lassign $box x0 y0 x1 y1
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]
    set result {}
    foreach {layer size step minimum ends} [list $cut $licon $pitch $licon_pitch 120 \
            viali $mcon [expr {max($pitch, $mcon_pitch)}] $mcon_pitch 60] {
        set offsets [ring_rows $width $size $step]
        if {[llength $offsets] == 0} { continue }

        # Run rows along the bottom and top sides
        foreach offset $offsets {
            foreach y [list [expr {$y0 - $offset - $size}] [expr {$y1 + $offset}]] {
                foreach piece [pitch_pieces [expr {$X0 + $ends}] [expr {$X1 - $ends}] $size $step $minimum] {
                    lappend result [list $layer [lindex $piece 0] $y [lindex $piece 1] [expr {$y + $size}]]
                }
            }
        }

        # Run columns up the left and right sides
        set first [lindex $offsets 0]
        set low [expr {$y0 - $first - $size + $step}]
        set high [expr {$y1 + $first - $step + $size}]
        foreach offset $offsets {
            foreach x [list [expr {$x0 - $offset - $size}] [expr {$x1 + $offset}]] {
                foreach piece [pitch_pieces $low $high $size $step $minimum] {
                    lappend result [list $layer $x [lindex $piece 0] [expr {$x + $size}] [lindex $piece 1]]
                }
            }
        }
    }
    return $result
}

# Number of diffusion contacts that a ring draws
proc cosyguard::ring_cuts {type oxide box width pitch} {
    variable licon
    variable licon_pitch
    set cut [lindex [ring_layers $type $oxide] 1]
    set total 0
    foreach piece [ring_cut_pieces $cut $box $width $pitch] {
        lassign $piece layer x0 y0 x1 y1
        if {$layer ne $cut} { continue }
        incr total [fit [expr {max($x1 - $x0, $y1 - $y0)}] $licon $licon_pitch]
    }
    return $total
}

# Draw a ring around an inner box, all in nm, into the edit cell.
# Returns the outer box of the ring's diffusion.
proc cosyguard::draw_guard_ring {type oxide box width pitch} {
    lassign [ring_layers $type $oxide] tap cut well
    lassign $box x0 y0 x1 y1
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]

    # Paint the tap, li and metal1 sides
    foreach layer [list $tap locali metal1] {
        rect $layer $X0 $Y0 $X1 $y0
        rect $layer $X0 $y1 $X1 $Y1
        rect $layer $X0 $y0 $x0 $y1
        rect $layer $x1 $y0 $X1 $y1
    }

    # Place the n-well under an n+ ring, widened inward to its minimum width
    if {$well > 0} {
        lassign [ring_well $type $oxide $width] outside inside
        rect nwell [expr {$X0 - $outside}] [expr {$Y0 - $outside}] [expr {$X1 + $outside}] [expr {$y0 + $inside}]
        rect nwell [expr {$X0 - $outside}] [expr {$y1 - $inside}] [expr {$X1 + $outside}] [expr {$Y1 + $outside}]
        rect nwell [expr {$X0 - $outside}] [expr {$Y0 - $outside}] [expr {$x0 + $inside}] [expr {$Y1 + $outside}]
        rect nwell [expr {$x1 - $inside}] [expr {$Y0 - $outside}] [expr {$X1 + $outside}] [expr {$Y1 + $outside}]
    }

    # Place contact rows along the sides
    foreach piece [ring_cut_pieces $cut $box $width $pitch] { rect {*}$piece }
    return [list $X0 $Y0 $X1 $Y1]
}

# Draw a guard ring as its own cell with one port, named by -name
proc cosyguard::guard_ring {args} {
    set name [take_name guard_ring args]
    set rest $args
    set p [guard_ring_params $rest]

    fresh_cell $name
    set outer [draw_guard_ring [dict get $p type] [dict get $p oxide] [dict get $p box] \
        [dict get $p width] [dict get $p pitch]]
    lassign $outer X0 Y0 X1 Y1
    set port [expr {[dict get $p type] eq "p" ? "SUB" : "WELL"}]
    pin $port metal1 $X0 $Y0 [expr {$X0 + [dict get $p width]}] [expr {$Y0 + [dict get $p width]}]
    return $p
}

namespace eval cosyguard {
    # What a ring must keep its distance from, as Magic paint types or as
    # layers of the kit's DRC CIF style
    variable gap_classes {
        nwell      {paint {nwell} "n-well"}
        lvnwell    {cif lvnwell "thin-oxide n-well"}
        mvnwell    {cif mvnwell "thick-oxide n-well"}
        ptap       {paint {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont} "p+ tap"}
        mvptap     {paint {mvpsubdiff mvpsubdiffcont} "thick-oxide p+ tap"}
        ndiff      {paint {ndiff ndiffc nfet ndiode ndiodec mvndiff mvndiffc mvndiode mvndiodec
                           mvnfet mvnnfet nnfet} "n+ diffusion"}
        mvndiff    {paint {mvndiff mvndiffc} "thick-oxide n+ diffusion"}
        mvnactive  {paint {mvndiff mvndiffc mvnfet mvnfetesd mvnnfet nnfet mvndiode mvndiodec
                           nndiode nndiodec mvndiffres mvvaractor} "thick-oxide n+ diffusion"}
        mvwelldiff {paint {mvnsubdiff mvnsubdiffcont mvpdiff mvpdiffc mvpfet mvpfetesd
                           mvpdiode mvpdiodec mvvaractor} "thick-oxide diffusion in n-well"}
        diff       {paint {ndiff pdiff ndiffc pdiffc nfet pfet nfetlvt pfetlvt pfetmvt pfethvt
                           ndiode pdiode ndiodec pdiodec ndiodelvt pdiodelvt pdiodehvt
                           ndiodelvtc pdiodelvtc pdiodehvtc varactor ndiffres pdiffres
                           psubdiff nsubdiff psubdiffcont nsubdiffcont
                           mvndiff mvpdiff mvndiffc mvpdiffc mvnfet mvpfet mvnfetesd mvpfetesd
                           mvnnfet nnfet mvndiode mvpdiode mvndiodec mvpdiodec nndiode nndiodec
                           mvvaractor mvndiffres mvpdiffres
                           mvpsubdiff mvnsubdiff mvpsubdiffcont mvnsubdiffcont} "diffusion"}
        li         {paint {locali rlocali viali} "local interconnect"}
        metal1     {paint {metal1 rmetal1 viali via1} "metal1"}
        widem1     {cif m1_huge "metal1 wider than 3 um"}
        hvi        {gds HVI "hvi of the thick-oxide devices"}
    }

    # Spacing in nm from a part of a ring (its n-well, tap, hvi, li or
    # metal1) to each class, from the kit's Magic DRC deck, and hvi.2a from
    # its KLayout deck. Magic's DRC never sees the hvi that the GDS output
    # draws around thick-oxide devices. Two hvi regions closer than 0.7 um
    # come out merged at some gaps and notched at others, so the ring's hvi
    # is kept 0.7 um clear of the cell's, and no larger gap brings them closer.
    variable gap_rules {
        n thin  well lvnwell    1270 nwell.2a
        n thin  well mvnwell    2000 nwell.8
        n thin  well ptap        130 diff/tap.11
        n thin  well ndiff       340 diff/tap.9
        n thin  well mvndiff     825 hvi.5
        n thin  well mvptap      825 hvi.5
        n thick well lvnwell    2000 nwell.8
        n thick well mvnwell    2000 nwell.8
        n thick well ptap        130 diff/tap.11
        n thick well ndiff       340 diff/tap.9
        n thick tap  ptap        760 diff/tap.20
        p *     tap  nwell       130 diff/tap.11
        p *     tap  mvwelldiff  760 diff/tap.20
        p thick tap  lvnwell     825 hvi.5
        p thick tap  mvnactive   370 diff/tap.15b
        * *     tap  diff        270 diff/tap.3
        * *     li   li          170 li.3
        * *     m1   metal1      140 met1.2
        * *     m1   widem1      280 met1.3b
        n thick well hvi         700 hvi.2a
        p thick hvi  hvi         700 hvi.2a
    }
}

# A length in nm as um text without trailing zeros
proc cosyguard::um_text {nm} {
    return [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]
}

# Least gap in nm between a cell's edge and the inner edge of a ring, with
# the reason, from the distance in nm of each class from the cell's edge.
# A class that the cell does not hold is left out of distances.
proc cosyguard::gap_minimum {type oxide width distances} {
    variable gap_rules
    variable gap_classes

    # Stop on a ring or a distance that the rules do not know
    if {$type ni {p n} || $oxide ni {thin thick} || ![string is integer -strict $width] || $width <= 0} {
        error "gap_minimum: no ring of type '$type', oxide '$oxide' and width '$width' nm"
    }
    if {[catch {dict size $distances}]} {
        error "gap_minimum: distances must be a dict of class and nm, got '$distances'"
    }
    dict for {class distance} $distances {
        if {![dict exists $gap_classes $class]} {
            error "gap_minimum: unknown class '$class'; known: [join [dict keys $gap_classes] {, }]"
        }
        if {$class eq "hvi"} {
            if {![string is integer -strict $distance]} {
                error "gap_minimum: distance of hvi must be a whole number of nm, got '$distance'"
            }
        } elseif {![string is integer -strict $distance] || $distance < 0} {
            error "gap_minimum: distance of $class must be a whole number of nm from 0, got '$distance'"
        }
    }
    set inside [lindex [ring_well $type $oxide $width] 1]
    set least 0
    set reason "the cell's bounding box, as nothing in the cell needs more"
    foreach {ring_type ring_oxide part class spacing rule} $gap_rules {
        if {![string match $ring_type $type] || ![string match $ring_oxide $oxide]} { continue }
        if {![dict exists $distances $class]} { continue }

        # Space wide ring metal as wide metal
        if {$class eq "metal1" && $width > 3000} {
            set spacing 280
            set rule met1.3b
        }
        set reach [dict get [dict create well $inside hvi [ring_hvi $width] tap 0 li 0 m1 0] $part]
        set distance [dict get $distances $class]
        set need [expr {$spacing + $reach - $distance}]
        if {$need <= $least} { continue }
        set least $need
        set what [lindex [dict get $gap_classes $class] 2]
        set from [dict get {well "the ring's n-well" tap "the ring's tap" hvi "the ring's hvi" li "the ring's li"
            m1 "the ring's metal1"} $part]
        if {$part in {well hvi}} { append from ", which reaches [um_text $reach] um inside the ring," }
        if {$distance == 0} {
            set where "at the cell's edge"
        } elseif {$distance < 0} {
            set where "[um_text [expr {-$distance}]] um outside the cell's edge"
        } else {
            set where "[um_text $distance] um inside the cell's edge"
        }
        set reason "$rule, [um_text $spacing] um from $from to the $what $where"
    }
    return [list $least $reason]
}
