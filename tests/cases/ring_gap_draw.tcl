# Guard rings at their least gaps, drawn in Magic
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require cosyguard
source [file join $here ring_gap_sets.tcl]
source [file join $here drc_count.tcl]
fconfigure stdout -buffering line
drc style drc(full)

# Grow a box in um by a gap in um
proc grown {box gap} {
    set result {}
    foreach value $box sign {-1 -1 1 1} {
        lappend result [format %.3f [expr {$value + $sign * $gap}]]
    }
    return $result
}

# Draw a ring around a core at an inner box, then print its DRC errors
proc ring_drc {name core ring box} {
    cosyguard::guard_ring -name $name {*}$ring -box $box
    cosyguard::place $core
    load $name
    return [drc_count $name]
}

# Ask around for a cell's least gap, and for one just under it
proc one_case {name entry} {
    set call [dict get $entry cell]
    set ring [dict get $entry ring]
    set least [dict get $entry least]
    set under [format %.3f [expr {$least - 0.005}]]
    set core ${name}_core
    cosyguard::[lindex $call 0] -name $core {*}[lrange $call 1 end]
    load $core
    select top cell
    set cell_box [lmap value [box values] {format %.3f [expr {$value * 0.005}]}]

    set box [cosyguard::around $core {*}$ring]
    puts "CASE $name: least [format %.3f [expr {[lindex $cell_box 0] - [lindex $box 0]}]]"
    puts "CASE $name: given [expr {[cosyguard::around $core $least {*}$ring] eq $box}]"
    catch {cosyguard::around $core $under {*}$ring} message
    puts "CASE $name: under message $message"

    # Check the ring at the least gap and 0.005 um closer by hand, and
    # write the GDS of both where KLayout's deck must judge them
    puts "CASE $name: at drc [ring_drc ${name}_at $core $ring [grown $cell_box $least]]"
    if {$least > 0} {
        puts "CASE $name: under drc [ring_drc ${name}_under $core $ring [grown $cell_box $under]]"
    }
    if {[dict exists $entry rule] && [dict get $entry rule] eq "hvi.2a"} {
        foreach where {at under} {
            set path [file join $::env(RING_GAP_OUT) ${name}_$where.gds]
            load ${name}_$where
            gds write $path
            puts "CASE $name: $where gds $path"
        }
    }
}

# Ask around for a cell that was never drawn
catch {cosyguard::around no_such_cell 1 -type n} message
puts "CASE nocell: message $message"

foreach {name entry} $ring_gap_cases {
    puts "CASE $name: begin"
    if {[catch {one_case $name $entry} message]} {
        puts "CASE $name: error: [string map {\n { }} $message]"
    }
}
# Draw a pfet array in a thick p+ ring at two gaps under its least one, the
# first of which KLayout's deck passes and the second of which it fails
cosyguard::mos_array -name window_core -type p -fingers 2 -width 2 -length 0.5
load window_core
select top cell
set window_box [lmap value [box values] {format %.3f [expr {$value * 0.005}]}]
foreach gap {0.43 0.91} {
    set name window_[string map {. p} $gap]
    ring_drc $name window_core {-type p -oxide thick} [grown $window_box $gap]
    set path [file join $::env(RING_GAP_OUT) $name.gds]
    load $name
    gds write $path
    puts "CASE window: $gap gds $path"
}

puts "CASES DONE"
quit -noprompt
