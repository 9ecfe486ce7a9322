# Generator regression sets, drawn in Magic
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require cosyguard
source [file join $here generator_sets.tcl]
source [file join $here drc_count.tcl]
fconfigure stdout -buffering line

# Take the sets to draw and the output folder from the environment
set names $::env(GENERATOR_SETS)
cd $::env(GENERATOR_OUT)
drc style drc(full)

# Measure the least pitch of the diffusion cuts in the edit cell, as Magic
# writes them to GDS, along each row and column of cuts
proc cut_pitch {} {
    select top cell
    feedback clear
    cif see CONT
    set count [feedback count]
    set rows [dict create]
    set columns [dict create]
    for {set i 1} {$i <= $count} {incr i} {
        feedback find $i
        lassign [box values] x0 y0
        dict lappend rows $y0 $x0
        dict lappend columns $x0 $y0
    }
    feedback clear
    set least ""
    foreach lines [list $rows $columns] {
        foreach {key places} $lines {
            set places [lsort -integer $places]
            foreach low [lrange $places 0 end-1] high [lrange $places 1 end] {
                if {$least eq "" || $high - $low < $least} { set least [expr {$high - $low}] }
            }
        }
    }
    set pitch [expr {$least eq "" ? "none" : [format %.3f [expr {$least * 0.005}]]}]
    return [list $count $pitch]
}

# Draw one set, its core and ring if it has a ring entry
proc draw_set {name entry} {
    set call [dict get $entry cell]
    if {![dict exists $entry ring]} {
        cosyguard::[lindex $call 0] -name $name {*}[lrange $call 1 end]
        return
    }
    set core ${name}_core
    cosyguard::[lindex $call 0] -name $core {*}[lrange $call 1 end]
    set gap [expr {[dict exists $entry gap] ? [list [dict get $entry gap]] : {}}]
    set box [cosyguard::around $core {*}$gap {*}[dict get $entry ring]]
    select top cell
    puts [format "SET %s: gap %.3f" $name [expr {[lindex [box values] 0] * 0.005 - [lindex $box 0]}]]
    cosyguard::guard_ring -name $name {*}[dict get $entry ring] -box $box
    puts "SET $name: ring cuts [join [cut_pitch] { pitch }]"
    cosyguard::place $core
}

foreach name $names {
    puts "SET $name: begin"
    if {![dict exists $generator_sets $name]} {
        puts "SET $name: error: no such set"
        continue
    }
    if {[catch {draw_set $name [dict get $generator_sets $name]} message]} {
        puts "SET $name: error: [string map {\n { }} $message]"
        continue
    }
    load $name
    select top cell
    set box [box values]
    puts [format "SET %s: size %.3f %.3f" $name \
        [expr {([lindex $box 2] - [lindex $box 0]) * 0.005}] [expr {([lindex $box 3] - [lindex $box 1]) * 0.005}]]

    # Extract before the DRC check, because in this Magic a drc(full) check
    # of a cell makes the next extraction of that cell lose every
    # nfet_g5v0d10v5. The netlist is flat with the top cell as a subcircuit.
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o [file join [pwd] $name.spice]
    puts "SET $name: extracted"

    # Check the whole cell and list each rule that fired
    puts "SET $name: drc [drc_count $name]"
}
puts "SETS DONE"
quit -noprompt
