# Junction area tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root checks junction.tcl]
lappend auto_path [file join $root lib]
package require cosyguard
set cases [file join $root tests cases]
set model sky130_fd_pr__diode_pw2nd_05v5

# Sum a netlist case with unequal fingers, a continuation line and m=2
test junction-three {three unequal diodes and one transistor} -body {
    set result [junction::file_sum [file join $cases junction_three.spice] $model]
    list [dict get $result area] [dict get $result perimeter] [dict get $result devices]
} -result {19.0 46.0 4}

# Reject netlists that give no sum
test junction-empty {no diode fails} -body {
    junction::file_sum [file join $cases junction_empty.spice] $model
} -returnCodes error -match glob -result {*no instance*}

test junction-garbled {an area with no value fails} -body {
    junction::file_sum [file join $cases junction_garbled.spice] $model
} -returnCodes error -match glob -result {*not a plain number*}

test junction-units {a value with an SI suffix fails} -body {
    junction::file_sum [file join $cases junction_units.spice] $model
} -returnCodes error -match glob -result {*not a plain number*}

test junction-missing {a missing netlist fails} -body {
    junction::file_sum [file join $cases no_such_netlist.spice] $model
} -returnCodes error -match glob -result {*cannot read*}

# Compare Magic's extracted junctions with the generator's arithmetic
proc extracted_junction {cell generator kind model} {
    global root
    puts "  extracting $cell"
    set here [pwd]
    cd $root
    try {
        exec signoff extract signoff/primitives.toml $cell
    } finally {
        cd $here
    }
    set netlist [file join $root build extracted $cell.spice]
    set found [junction::file_sum $netlist $model]
    set script [file join $root layout $cell.tcl]
    set handle [open $script]
    set text [read $handle]
    close $handle
    regexp "cosyguard::$generator\\s+(\[^\\n\]*)" $text -> arguments
    cosyguard::take_name $generator arguments
    set drawn [cosyguard::diode_geometry $kind [cosyguard::diode_params $generator $arguments]]
    set area_error [expr {abs([dict get $found area] / [dict get $drawn area_um2] - 1)}]
    set perimeter_error [expr {abs([dict get $found perimeter] / [dict get $drawn perimeter_um] - 1)}]
    puts "  $cell: extracted [dict get $found area] um2 and [dict get $found perimeter] um, drawn [dict get $drawn area_um2] um2 and [dict get $drawn perimeter_um] um"
    return [expr {$area_error <= 0.01 && $perimeter_error <= 0.01}]
}

test junction-pw2nd-pad {extracted n+ array matches the generator within 1%} -body {
    extracted_junction diode_pw2nd_pad diode_pw2nd_array n sky130_fd_pr__diode_pw2nd_05v5
} -result 1

test junction-pd2nw-pad {extracted p+ array matches the generator within 1%} -body {
    extracted_junction diode_pd2nw_pad diode_pd2nw_array p sky130_fd_pr__diode_pd2nw_05v5
} -result 1

cleanupTests
