#!/usr/bin/env tclsh
# Largest of a bench's bias points

# Read "PREFIXsuffix = value" lines from the run log and return the values.
# Every expected suffix must be there once, with a plain number.
proc largest_values {text prefix suffixes} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp "^\\s*[string map {. \\.} $prefix](\\S+)\\s*=\\s*(\\S+)\\s*$" $line -> suffix value]} { continue }
        if {$suffix ni $suffixes} { error "largest: unexpected figure $prefix$suffix" }
        if {![regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
            error "largest: $prefix$suffix is not a number: '$value'"
        }
        if {[dict exists $values $suffix]} { error "largest: $prefix$suffix is printed twice" }
        dict set values $suffix $value
    }
    foreach suffix $suffixes {
        if {![dict exists $values $suffix]} { error "largest: no $prefix$suffix in the run log" }
    }
    return $values
}

# Print NAME = the largest value and the suffix that gave it
proc largest_report {text name prefix suffixes} {
    set values [largest_values $text $prefix $suffixes]
    set best ""
    dict for {suffix value} $values {
        if {$best eq "" || $value > [dict get $values $best]} { set best $suffix }
    }
    return "$name = [dict get $values $best]\n# largest at $best"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh benches/largest.tcl NAME PREFIX SUFFIX..."
        exit 2
    }
    set log [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] run.log]
    if {[catch {
        set handle [open $log]
        set text [read $handle]
        close $handle
        puts [largest_report $text [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
