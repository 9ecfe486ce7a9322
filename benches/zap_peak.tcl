#!/usr/bin/env tclsh
# Worst rise of a pad zap

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval zap_peak {}

# Read a wrdata file of time, vcore, time, vpad into a list of {t vcore vpad}
proc zap_peak::read_zap {path} {
    wrdata::paired zap_peak $path 2
}

# Peak vcore and vpad of one zap
proc zap_peak::peaks {points} {
    set vcore -1e99
    set vpad -1e99
    foreach point $points {
        lassign $point t core pad
        if {$core > $vcore} { set vcore $core }
        if {$pad > $vpad} { set vpad $pad }
    }
    return [dict create vcore $vcore vpad $vpad]
}

# Print the larger peak of vcore and of vpad over the zap files, and the
# file that gave each. Every zap must reach the run length in s.
proc zap_peak::report {paths length} {
    set worst [dict create]
    foreach path $paths {
        set points [read_zap $path]
        set end [lindex $points end 0]
        if {$end < $length * (1 - 1e-6)} {
            error "zap_peak: '$path' ends at $end s, before the run length of $length s"
        }
        set result [peaks $points]
        foreach name {vcore vpad} {
            if {![dict exists $worst $name] || [dict get $result $name] > [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list [dict get $result $name] [file tail $path]]
            }
        }
    }
    set lines {}
    foreach name {vcore vpad} {
        lassign [dict get $worst $name] value file
        lappend lines [format "%s = %.6f" $name $value] "# $name from $file"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/zap_peak.tcl LENGTH_S FILE..."
        exit 2
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {
        set length [lindex $argv 0]
        if {![string is double -strict $length] || $length <= 0} {
            error "zap_peak: the run length '$length' is not a positive number of seconds"
        }
        set paths {}
        foreach file [lrange $argv 1 end] {
            lappend paths [file join $folder $file]
        }
        puts [zap_peak::report $paths $length]
    } message]} {
        puts stderr $message
        exit 1
    }
}
