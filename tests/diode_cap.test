# Diode pair capacitance against a hand calculation

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Junction capacitance of the kit's diode models at tt, per um2 and per um,
# with their grading: cj0 / (1 + v / pb) ^ mj
proc junction_ff {model area perimeter reverse} {
    set parameters {
        pw2nd {1.35 0.44 0.729 0.036 0.0009 0.2}
        pd2nw {0.7408 0.34629 0.6587 0.0988 0.29781 0.7418}
    }
    lassign [dict get $parameters $model] cj mj pb cjsw mjsw php
    expr {$area * $cj / pow(1 + $reverse / $pb, $mj) + $perimeter * $cjsw / pow(1 + $reverse / $php, $mjsw)}
}

# Sum the wiring capacitance on the PAD net of an extracted cell, in fF
proc wiring_ff {cell pad_net} {
    global root
    set handle [open [file join $root build extracted $cell.spice]]
    set text [read $handle]
    close $handle
    set total 0.0
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {$a eq $pad_net || $b eq $pad_net} {
                set total [expr {$total + $value * 1e15}]
            }
        }
    }
    return $total
}

# Compare the diode_cap bench at tt with the hand figure at PAD = 0 V, where
# DDN sits at 0 V and DUP at 3.3 V reverse
test diode-cap-hand {pad-size diode pair at tt within 3% of the hand figure} -body {
    set here [pwd]
    cd $root
    try {
        puts "  extracting the pad-size diodes"
        exec signoff extract signoff/primitives.toml diode_pw2nd_pad diode_pd2nw_pad
        puts "  running diode_cap at tt"
        set output [exec signoff sim signoff/primitives.toml diode_cap --corner tt]
    } finally {
        cd $here
    }
    if {![regexp {cpair_pf=([0-9.eE+-]+)} $output -> simulated]} {
        error "no cpair_pf in: $output"
    }
    set area 255.0
    set perimeter 617.0
    set hand [expr {[junction_ff pw2nd $area $perimeter 0.0] + [junction_ff pd2nw $area $perimeter 3.3]
                    + [wiring_ff diode_pw2nd_pad C] + [wiring_ff diode_pd2nw_pad A]}]
    puts [format "  hand %.1f fF, bench %.1f fF" $hand [expr {$simulated * 1000}]]
    expr {abs($simulated * 1000 / $hand - 1) <= 0.03}
} -result 1

cleanupTests
