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

# Bounding box of a built cell in um, grown by a gap in um.
# Leaves that cell open for editing.
proc cosyguard::around {cell gap} {
    load $cell
    select top cell
    set box {}
    foreach value [box values] sign {-1 -1 1 1} {
        lappend box [format %.3f [expr {$value * 0.005 + $sign * $gap}]]
    }
    select clear
    return $box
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
