# cosyguard common helpers

namespace eval cosyguard {
    variable grid 5

    # Contact rules of the kit, in nm
    variable licon      170
    variable licon_pitch 340
    variable mcon       170
    variable mcon_pitch 360

    # Metal1 wider than this needs the wider spacing (met1.3b)
    variable wide_metal       3000
    variable wide_metal_space 280

    # Most strips in a contact column that holds fewer cuts than fit
    variable column_strips 16

    # Cell being drawn and the port labels of every drawn cell
    variable current ""
    variable pins [dict create]
}

# Check one generator's parameters against its table and return them as a dict.
# Each table row is {name kind low high default}; kind is int, um or enum, and
# an empty default makes the parameter required. For enum, low holds the choices.
proc cosyguard::params {cell table argv} {
    if {[llength $argv] % 2 != 0} {
        error "$cell: parameters must come in -name value pairs, got '$argv'"
    }
    set known {}
    foreach row $table { lappend known -[lindex $row 0] }
    set given [dict create]
    foreach {key value} $argv {
        if {$key ni $known} {
            error "$cell: unknown parameter '$key'; allowed: [join $known {, }]"
        }
        dict set given [string range $key 1 end] $value
    }

    set result [dict create]
    foreach row $table {
        lassign $row name kind low high default
        if {[dict exists $given $name]} {
            set value [dict get $given $name]
        } elseif {$default ne ""} {
            set value $default
        } else {
            error "$cell: missing parameter -$name ([range_text $kind $low $high])"
        }
        dict set result $name [check_value $cell $name $kind $low $high $value]
    }
    return $result
}

# Describe the allowed range of a parameter
proc cosyguard::range_text {kind low high} {
    switch -- $kind {
        int  { return "an integer from $low to $high" }
        um   { return "a length in um from $low to $high on the 0.005 um grid" }
        enum { return "one of [join $low {, }]" }
    }
    error "unknown parameter kind '$kind'"
}

# Check one value and return it in its working form (um values become nm)
proc cosyguard::check_value {cell name kind low high value} {
    set message "$cell: -$name must be [range_text $kind $low $high], got '$value'"
    switch -- $kind {
        int {
            if {![regexp {^[+-]?[0-9]+$} $value] || $value < $low || $value > $high} {
                error $message
            }
            return [expr {int($value)}]
        }
        um {
            if {![regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value]
                    || $value < $low || $value > $high} {
                error $message
            }
            set nm [expr {round($value * 1000.0)}]
            if {abs($nm - $value * 1000.0) > 1e-6 || $nm % $cosyguard::grid != 0} {
                error $message
            }
            return $nm
        }
        enum {
            if {$value ni $low} { error $message }
            return $value
        }
    }
    error "$cell: unknown parameter kind '$kind' for -$name"
}

# Stop with a range message for a limit that depends on other parameters
proc cosyguard::check_range {cell name value low high} {
    if {$value < $low || $value > $high} {
        error "$cell: -$name must be [range_text int $low $high] for these sizes, got '$value'"
    }
}

# Count cuts of a given size and pitch that fit in a span, all in nm
proc cosyguard::fit {span size pitch} {
    if {$span < $size} { return 0 }
    return [expr {($span - $size) / $pitch + 1}]
}

# Paint one layer over a box given in nm
proc cosyguard::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} { return }
    box values [format %.3fum [expr {$x0 / 1000.0}]] [format %.3fum [expr {$y0 / 1000.0}]] \
        [format %.3fum [expr {$x1 / 1000.0}]] [format %.3fum [expr {$y1 / 1000.0}]]
    paint $layer
}

# Place a port label on a layer at a box given in nm, and record it
proc cosyguard::pin {name layer x0 y0 x1 y1} {
    variable current
    variable pins
    dict lappend pins $current [list $name $layer $x0 $y0 $x1 $y1]
    box values [format %.3fum [expr {$x0 / 1000.0}]] [format %.3fum [expr {$y0 / 1000.0}]] \
        [format %.3fum [expr {$x1 / 1000.0}]] [format %.3fum [expr {$y1 / 1000.0}]]
    label $name c $layer
    port make
}

# Split a column of count cuts along [start, end] into {low high} pieces.
# Every cut that fits gives one strip. Fewer cuts are grouped into at most
# column_strips strips at the minimum pitch, spread evenly along the span, so
# that Magic fills each strip with exactly its share of the cuts. A column
# with few cuts, or with few missing, keeps one cut or one gap to a piece.
proc cosyguard::cut_pieces {start end size pitch count} {
    variable column_strips
    set span [expr {$end - $start}]
    set full [fit $span $size $pitch]
    if {$count >= $full} {
        return [list [list $start $end]]
    }
    set strips [expr {min($count, $full - $count + 1, $column_strips)}]

    # Share the cuts out, the larger shares spread among the smaller
    set shares {}
    set total 0
    for {set i 0} {$i < $strips} {incr i} {
        set share [expr {($i + 1) * $count / $strips - $i * $count / $strips}]
        lappend shares $share
        incr total [expr {($share - 1) * $pitch + $size}]
    }

    # Lay the strips out with equal gaps, the leftover split at both ends
    if {$strips == 1} {
        set gap 0
    } else {
        set gap [expr {($span - $total) / ($strips - 1) / 5 * 5}]
    }
    set used [expr {$total + ($strips - 1) * $gap}]
    set low [expr {$start + ($span - $used) / 2 / 5 * 5}]
    set result {}
    foreach share $shares {
        set high [expr {$low + ($share - 1) * $pitch + $size}]
        lappend result [list $low $high]
        set low [expr {$high + $gap}]
    }
    return $result
}

# Cuts of a size along [start, end] at a pitch, as {low high} pieces. At the
# layer's minimum pitch the span is one strip, which Magic fills with cuts at
# that pitch; at any other pitch each cut is drawn on its own, because Magic
# would fill a strip at its minimum pitch whatever was asked.
proc cosyguard::pitch_pieces {start end size pitch minimum} {
    if {$end - $start < $size} { return {} }
    if {$pitch <= $minimum} {
        return [list [list $start $end]]
    }
    set result {}
    foreach low [columns $start $end $size $pitch] {
        lappend result [list $low [expr {$low + $size}]]
    }
    return $result
}

# Column positions across a span for cuts of a size and pitch, centred
proc cosyguard::columns {start end size pitch} {
    set count [fit [expr {$end - $start}] $size $pitch]
    if {$count < 1} { return {} }
    set used [expr {($count - 1) * $pitch + $size}]
    set first [expr {$start + ($end - $start - $used) / 2 / 5 * 5}]
    set result {}
    for {set i 0} {$i < $count} {incr i} { lappend result [expr {$first + $i * $pitch}] }
    return $result
}

# Paint a vertical column of cuts of one layer from y0 to y1 at x
proc cosyguard::cut_column {layer x y0 y1 size pitch count} {
    foreach piece [cut_pieces $y0 $y1 $size $pitch $count] {
        rect $layer $x [lindex $piece 0] [expr {$x + $size}] [lindex $piece 1]
    }
}

# Remove -name from an argument list held by the caller and return it
proc cosyguard::take_name {cell listvar} {
    upvar 1 $listvar argv
    set rest {}
    set name ""
    foreach {key value} $argv {
        if {$key eq "-name"} { set name $value } else { lappend rest $key $value }
    }
    if {[llength $argv] % 2 != 0} {
        error "$cell: parameters must come in -name value pairs, got '$argv'"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$cell: -name must be a cell name of letters, digits and underscores, got '$name'"
    }
    set argv $rest
    return $name
}

# Open a cell for drawing and clear anything a saved copy held
proc cosyguard::fresh_cell {name} {
    variable current
    variable pins
    set current $name
    dict set pins $name {}
    load $name -force
    select top cell
    erase *
    erase labels
    select clear
}

# Inner box in um of a ring around a built cell, at a gap in um from the
# cell's bounding box. Without a gap the least legal gap for the cell and
# the ring is taken. The ring is given by the parameters of guard_ring other
# than -box. Leaves the cell open for editing.
proc cosyguard::around {cell args} {
    variable guard_ring_table

    # Split off the gap, which comes first when it is given
    set given [expr {[llength $args] % 2 == 1}]
    if {$given} {
        if {[regexp {^-[A-Za-z]} [lindex $args 0]]} {
            error "around: parameters must come in -name value pairs after the cell and its gap, got '$args'"
        }
        set args [lassign $args gap]
    }
    set table [lsearch -all -inline -not -index 0 $guard_ring_table box]
    set ring [params around $table $args]
    if {$given && [catch {check_value around gap um 0 5000 $gap} gap_nm]} {
        error "around: gap must be [range_text um 0 5000], got '$gap'"
    }
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "around: no cell named '$cell' has been drawn"
    }

    # Find the least gap from what the cell holds near its edge
    set distances [edge_distances $cell]
    set box [lindex $distances 0]
    lassign [gap_minimum [dict get $ring type] [dict get $ring oxide] [dict get $ring width] \
        [lindex $distances 1]] least reason
    if {!$given} {
        set gap_nm $least
    } elseif {$gap_nm < $least} {
        set kind [expr {[dict get $ring type] eq "p" ? "p+" : "n+"}]
        error "around: gap must be at least [um_text $least] um for a [dict get $ring oxide]-oxide $kind ring\
            [um_text [dict get $ring width]] um wide around $cell, set by $reason, got '$gap'"
    }

    set result {}
    foreach value $box sign {-1 -1 1 1} {
        lappend result [format %.3f [expr {($value + $sign * $gap_nm) / 1000.0}]]
    }
    return $result
}

# Bounding box of a built cell in nm, and the distance in nm from its edge
# to the nearest shape of each class of gap_classes that it holds
proc cosyguard::edge_distances {cell} {
    variable gap_classes
    check_gap_classes
    load $cell
    select top cell
    expand
    set box [lmap value [box values] {expr {$value * 5}}]
    lassign $box x0 y0 x1 y1
    set extents [dict create]

    # Take the bounding box of each class of paint
    dict for {class entry} $gap_classes {
        lassign $entry source layers
        if {$source ne "paint"} { continue }
        select top cell
        select area [join $layers ,]
        if {[llength [lindex [what -list] 0]] > 0} { dict set extents $class [select bbox] }
        select clear
    }

    # Take the bounding box of each layer of the DRC style, then of the GDS
    # style, switching each style only once, because each switch takes Magic
    # a noticeable time. The GDS layers are seen from a box wide enough to
    # hold what the output grows beyond the cell's paint.
    set style [cif list ostyle]
    cif ostyle drc
    set extents [dict merge $extents [cif_extents cif 0]]
    cif ostyle gdsii
    set extents [dict merge $extents [cif_extents gds 5]]
    if {$style ne "gdsii"} { cif ostyle $style }

    # Stop when the DRC style sorted no n-well of the cell, because a
    # renamed layer would otherwise drop the n-well spacing
    if {[dict exists $extents nwell] && ![dict exists $extents lvnwell] && ![dict exists $extents mvnwell]} {
        error "around: the DRC style of the kit gave neither lvnwell nor mvnwell for the n-well of $cell"
    }

    # Keep the nearest of the four sides of each class
    set distances [dict create]
    dict for {class extent} $extents {
        lassign [lmap value $extent {expr {$value * 5}}] e0 f0 e1 f1
        set nearest [expr {min($e0 - $x0, $f0 - $y0, $x1 - $e1, $y1 - $f1)}]
        dict set distances $class [expr {$class eq "hvi" ? $nearest : max(0, $nearest)}]
    }
    select clear
    return [list $box $distances]
}

# Bounding box of each class of gap_classes from one source, as the
# current CIF output style draws it, seen from the top cell's box grown by
# a margin in um
proc cosyguard::cif_extents {source margin} {
    variable gap_classes
    set extents [dict create]
    dict for {class entry} $gap_classes {
        lassign $entry kind layers
        if {$kind ne $source} { continue }
        select top cell
        if {$margin > 0} { box grow c ${margin}um }
        feedback clear
        cif see $layers
        set extent {}
        for {set i 1} {$i <= [feedback count]} {incr i} {
            feedback find $i
            set extent [merge_extent $extent [box values]]
        }
        feedback clear
        if {$extent ne ""} { dict set extents $class $extent }
    }
    return $extents
}

# Stop unless the kit knows every paint type of gap_classes and has the
# DRC style that the other classes are taken from
proc cosyguard::check_gap_classes {} {
    variable gap_classes
    variable gap_classes_checked
    if {[info exists gap_classes_checked]} { return }
    foreach style {drc gdsii} {
        if {$style ni [cif listall ostyle]} {
            error "around: the kit has no CIF output style $style"
        }
    }
    dict for {class entry} $gap_classes {
        lassign $entry source layers
        if {$source ne "paint"} { continue }
        foreach layer $layers {
            if {[tech layers $layer] eq ""} {
                error "around: the kit has no layer $layer for the $class class"
            }
        }
    }
    set gap_classes_checked 1
}

# Bounding box of two boxes, the first of which may be empty
proc cosyguard::merge_extent {extent box} {
    if {$extent eq ""} { return $box }
    lassign $extent x0 y0 x1 y1
    lassign $box u0 v0 u1 v1
    return [list [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]]
}

# Place an instance of a built cell at the origin of the edit cell, and
# repeat its port labels, each on its own piece of metal, in the edit cell
proc cosyguard::place {cell} {
    variable pins
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    foreach pin [dict get $pins $cell] {
        lassign $pin name layer x0 y0 x1 y1
        rect $layer $x0 $y0 $x1 $y1
        pin $name $layer $x0 $y0 $x1 $y1
    }
}
