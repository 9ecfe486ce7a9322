#!/usr/bin/env tclsh
# Hand estimate of the contact study cells

namespace eval contacts_study {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Via1 cut size and pitch in nm, as Magic fills a via1 area
    variable via1 150
    variable via1_pitch 320
}

source [file join $contacts_study::root calc contacts.tcl]

# Generator and arguments of a study cell, read from its script in folder
proc contacts_study::sample {cell folder} {
    set path [file join $folder $cell.tcl]
    if {![file readable $path]} { error "contacts_study: no layout script for '$cell' in '$folder'" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pattern [string cat {^cosyguard::(\S+)\s+(.*-name\s+} $cell {(\s.*)?)$}]
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> generator arguments]} {
            return [list $generator $arguments]
        }
    }
    error "contacts_study: '$path' has no generator call that draws '$cell'"
}

# Contact counts of each terminal and of the body or ring
proc contacts_study::allocation {generator p} {
    set ring_gap $cosyguard::clamp_ring_gap
    set bar_gap $cosyguard::clamp_bar_gap
    set bar $cosyguard::clamp_bar
    set licon $cosyguard::licon
    set licon_pitch $cosyguard::licon_pitch
    dict with p {}
    switch -- $generator {
        clamp_nfet {
            set geometry [cosyguard::clamp_geometry $p]
            set pitch [expr {$stripe + $length}]
            set block_inner [expr {2 * $ring_gap + $fingers * $pitch + $stripe}]
            set inner_x [expr {$blocks * $block_inner + ($blocks - 1) * $ring_width}]
            set inner_y [expr {2 * ($ring_gap + $bar + $bar_gap) + $width}]
            set columns [llength [cosyguard::columns 60 [expr {$ring_width - 60}] $licon $body_pitch]]
            set body [expr {$rows * ($blocks - 1) * $columns * [cosyguard::fit [expr {$width - 160}] $licon $body_pitch]}]
            set ring [expr {$rows * [cosyguard::ring_cuts p thick [list 0 0 $inner_x $inner_y] $ring_width $body_pitch]}]
            return [dict create body $body D [dict get $geometry drain_cuts] S [dict get $geometry source_cuts] ring $ring]
        }
        diode_pw2nd_array {
            set geometry [cosyguard::diode_geometry n $p]
            set pitch [expr {$width + 2 * $spacing + $ring_width}]
            set inner_x [expr {$fingers * $pitch - $ring_width}]
            set inner_y [expr {$length + 2 * $spacing}]
            set ring [cosyguard::ring_cuts p thin [list 0 0 $inner_x $inner_y] $ring_width $ring_pitch]
            return [dict create ring $ring ladder [expr {[dict get $geometry tap_cuts] - $ring}] \
                A [dict get $geometry tap_cuts] C [dict get $geometry finger_cuts]]
        }
        default { error "contacts_study: no study estimate for generator '$generator'" }
    }
}

# Metal of the clamp's zap path, from the drain pin to the source pin
proc contacts_study::clamp_metal {p values} {
    variable via1
    variable via1_pitch
    set ring_gap $cosyguard::clamp_ring_gap
    set bar_gap $cosyguard::clamp_bar_gap
    set bar $cosyguard::clamp_bar
    set mcon $cosyguard::mcon
    set mcon_pitch $cosyguard::mcon_pitch
    dict with p {}
    set sheet_m1 [dict get $values resist allm1]
    set sheet_m2 [dict get $values resist allm2]
    set stripes [expr {$rows * $blocks * ($fingers + 1)}]

    # Cut stacks of one stripe, li to metal1 and metal1 to metal2
    set strap [expr {$stripe + min($length - 300, 400)}]
    set mcons [cosyguard::fit [expr {$width - 120}] $mcon $mcon_pitch]
    set vias [expr {[cosyguard::fit [expr {$strap - 60}] $via1 $via1_pitch] * [cosyguard::fit [expr {$width - 60}] $via1 $via1_pitch]}]
    set stack [expr {[dict get $values contact mcon] / $mcons + [dict get $values contact m2c] / $vias}]

    # Collect each stripe's current along the finger on metal1 and metal2 in
    # parallel, taken out at one end, Rsheet * width / (3 * strap)
    set sheet [expr {$sheet_m1 * $sheet_m2 / ($sheet_m1 + $sheet_m2)}]
    set along [expr {$sheet * $width / (3.0 * $strap)}]

    # Every stripe of both terminals, drains and sources in parallel
    set drains [expr {$rows * $blocks * $fingers / 2}]
    set sources [expr {$stripes - $drains}]
    set share [expr {1.0 / $drains + 1.0 / $sources}]

    # Run the row buses, drain fed from the left and source from the right,
    # with the current taken off evenly, 2/3 * Rsheet * length / width per
    # row, rows in parallel
    set pitch [expr {$stripe + $length}]
    set block_inner [expr {2 * $ring_gap + $fingers * $pitch + $stripe}]
    set inner_x [expr {$blocks * $block_inner + ($blocks - 1) * $ring_width}]
    set bus [expr {2.0 / 3.0 * $sheet_m2 * $inner_x / $bus_width / $rows}]

    # Run each side join from its pin's centre, where signoff places the
    # port, to the row buses, each row taking an equal share, for D and S
    set row_pitch [expr {2 * ($ring_gap + $bar + $bar_gap) + $width + 2 * $ring_width + 3 * $cosyguard::clamp_bus_gap + 2 * $bus_width}]
    set join [expr {2 * [join_resistance $rows $row_pitch [expr {$sheet_m2 / $bus_width}]]}]
    return [dict create vias [expr {$stack * $share}] straps [expr {$along * $share}] bus $bus joins $join]
}

# Resistance from the centre of a join to rows buses at pitch along it, each
# bus drawing an equal share, per unit length resistance given
proc contacts_study::join_resistance {rows pitch per_length} {
    set centre [expr {($rows - 1) / 2.0}]
    set total 0.0
    foreach side {1 -1} {
        set distances {}
        for {set row 0} {$row < $rows} {incr row} {
            set offset [expr {($row - $centre) * $side}]
            if {$offset > 0} { lappend distances [expr {$offset * $pitch}] }
        }
        set beyond [llength $distances]
        set last 0.0
        set drop 0.0
        foreach distance [lsort -real $distances] {
            set drop [expr {$drop + ($distance - $last) * $per_length * $beyond / double($rows)}]
            set total [expr {$total + $drop / $rows}]
            set last $distance
            incr beyond -1
        }
    }
    return $total
}

# Metal of the diode array's zap path, from the ring corner that holds the
# anode pin to the centre of the cathode bus
proc contacts_study::diode_metal {p values} {
    dict with p {}
    set sheet_m1 [dict get $values resist allm1]
    set sheet_m2 [dict get $values resist allm2]
    set pitch [expr {$width + 2 * $spacing + $ring_width}]
    set inner_x [expr {$fingers * $pitch - $ring_width}]
    set inner_y [expr {$length + 2 * $spacing}]

    # Feed the ring's lower side from its corner, each tap stripe and both
    # ring sides taking an equal share, then each of those up from its foot
    set side [expr {$sheet_m1 * $inner_x / (3.0 * $ring_width)}]
    set stripes [expr {$sheet_m1 * $inner_y / (3.0 * $ring_width) / ($fingers + 1)}]

    # Collect each finger on metal1 and metal2 in parallel up to the bus, and
    # run the bus both ways from its centre
    set sheet [expr {$sheet_m1 * $sheet_m2 / ($sheet_m1 + $sheet_m2)}]
    set finger [expr {$sheet * $length / (3.0 * $width) / $fingers}]
    set bus [expr {$sheet_m2 * ($inner_x - 2 * $spacing) / (12.0 * $bus_width)}]
    return [dict create ring [expr {$side + $stripes}] fingers [expr {$finger + $bus}]]
}

# Hand estimate of one study cell at the typical and the hrhc values
proc contacts_study::cell {cell folder typical high} {
    lassign [sample $cell $folder] generator arguments
    cosyguard::take_name $generator arguments
    switch -- $generator {
        clamp_nfet { set p [cosyguard::clamp_params $arguments] }
        diode_pw2nd_array { set p [cosyguard::diode_params $generator $arguments] }
        default { error "contacts_study: no study estimate for generator '$generator'" }
    }
    set counts [allocation $generator $p]
    set result [dict create generator $generator counts $counts]
    foreach variant [list $typical $high] name {typ hrhc} {
        set parts [dict create]
        foreach terminal [dict get $contacts::terminals $generator] {
            lassign $terminal port - kind
            dict set parts contact_$port [expr {[dict get $variant contact $kind] / [dict get $counts $port]}]
        }
        if {$generator eq "clamp_nfet"} {
            set parts [dict merge $parts [clamp_metal $p $variant]]
        } else {
            set parts [dict merge $parts [diode_well $p $variant] [diode_metal $p $variant]]
        }

        # Group the parts as the extraction splits them
        set groups [dict create cuts 0.0 well 0.0 metal 0.0]
        dict for {part value} $parts {
            switch -glob -- $part {
                contact_* - vias { dict set groups cuts [expr {[dict get $groups cuts] + $value}] }
                well_* { dict set groups well [expr {[dict get $groups well] + $value}] }
                default { dict set groups metal [expr {[dict get $groups metal] + $value}] }
            }
        }
        dict set parts total [tcl::mathop::+ {*}[dict values $groups]]
        dict set result $name $parts
        dict set result ${name}_groups $groups
    }
    return $result
}

# Well spreading of the n+/p-well array, as calc/contacts.tcl estimates it
proc contacts_study::diode_well {p values} {
    dict with p {}
    set sheet [dict get $values resist pwell]
    set gap [expr {$sheet * $spacing / (2.0 * $fingers * $length)}]
    set under [expr {$sheet * $width / (12.0 * $fingers * $length)}]
    return [dict create well_gap $gap well_under $under]
}

# Print the counts and the estimate of each cell
proc contacts_study::report {cells folder tech} {
    set typical [contacts::read_tech $tech ""]
    set high [contacts::read_tech $tech hrhc]
    foreach cell $cells {
        set result [cell $cell $folder $typical $high]
        set counts [join [lmap {key value} [dict get $result counts] { string cat $key=$value }]]
        puts "$cell [dict get $result generator] $counts"
        set typ [dict merge [dict get $result typ] [dict get $result typ_groups]]
        set hrhc [dict merge [dict get $result hrhc] [dict get $result hrhc_groups]]
        dict for {part value} $typ {
            puts [format "  %-12s %10.5f %10.5f" $part $value [dict get $hrhc $part]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set tech [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech magic sky130A.tech]
    set folder [file join $contacts_study::root layout study]
    set cells $argv
    if {[llength $cells] == 0} {
        set cells [lsort [lmap path [glob -directory $folder *_cs_*.tcl] { file rootname [file tail $path] }]]
    }
    puts [format "%-14s %10s %10s" part ohm_typ ohm_hrhc]
    if {[catch {contacts_study::report $cells $folder $tech} message]} {
        puts stderr $message
        exit 1
    }
}
