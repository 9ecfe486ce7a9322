#!/usr/bin/env tclsh
# Junction area and perimeter of a diode model in a netlist

namespace eval junction {}

# Sum area, perimeter and count of the instances of one diode subcircuit in
# SPICE text, in the netlist's own units (um2 and um from Magic). An m=
# multiplier counts. An instance of the model whose sizes cannot be read
# stops the sum, and so does a netlist with no instance at all.
proc junction::sum {text model} {
    set area 0.0
    set perimeter 0.0
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || ![string match -nocase {x*} [lindex $words 0]]} { continue }
        set index [lsearch -exact $words $model]
        if {$index < 0} { continue }
        set values [dict create m 1]
        foreach word [lrange $words [expr {$index + 1}] end] {
            if {![regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
                error "junction: cannot read '$word' in: $line"
            }
            set key [string tolower $key]
            if {![regexp {^[+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
                error "junction: $key is not a plain number in: $line"
            }
            dict set values $key $value
        }
        foreach key {area perim} {
            if {![dict exists $values $key]} { error "junction: no $key in: $line" }
        }
        set multiplier [dict get $values m]
        set area [expr {$area + $multiplier * [dict get $values area]}]
        set perimeter [expr {$perimeter + $multiplier * [dict get $values perim]}]
        incr count $multiplier
    }
    if {$count == 0} { error "junction: no instance of $model" }
    return [dict create area $area perimeter $perimeter devices $count]
}

# Read a netlist file and sum one model in it
proc junction::file_sum {path model} {
    if {![file readable $path]} { error "junction: cannot read netlist '$path'" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [sum $text $model]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/junction.tcl NETLIST MODEL"
        exit 2
    }
    if {[catch {junction::file_sum {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    dict with result {
        puts "area_um2 = $area"
        puts "perimeter_um = $perimeter"
        puts "devices = $devices"
    }
}
