#!/usr/bin/env tclsh
# Hold and release of the rail clamp under a zap

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval release {
    # Hysteresis in V around GATE = VDD / 2, so that noise near the
    # crossing is not counted as a second release
    variable band 0.01
}

# Read a wrdata file of time, rail, time, gate into a list of {t rail gate}
proc release::read_zap {path} {
    wrdata::paired release $path 2
}

# Peak rail, the releases after the peak, the first release time and the
# highest rail after it. A release is GATE falling through VDD / 2.
proc release::figures {points} {
    variable band
    set peak -1e99
    set at 0
    foreach point $points {
        lassign $point t rail
        if {$rail > $peak} {
            set peak $rail
            set at $t
        }
    }

    # Count falls of GATE - VDD / 2 from above +band to below -band
    set releases 0
    set first ""
    set armed 0
    set after -1e99
    foreach point $points {
        lassign $point t rail gate
        if {$t < $at} { continue }
        set margin [expr {$gate - $rail / 2.0}]
        if {$margin > $band} { set armed 1 }
        if {$armed && $margin < -$band} {
            incr releases
            set armed 0
            if {$first eq ""} { set first $t }
        }
        if {$first ne "" && $rail > $after} { set after $rail }
    }

    # Take the end of the run as the hold when there is no release
    set end [lindex $points end 0]
    if {$first eq ""} {
        set hold $end
        set after [lindex $points end 1]
    } else {
        set hold $first
    }
    return [dict create vpeak $peak releases $releases hold_us [expr {$hold * 1e6}] \
        vafter $after released [expr {$first ne ""}]]
}

# Print the figures of one zap file under a level suffix such as 1kv
proc release::report {path level} {
    set result [figures [read_zap $path]]
    set lines {}
    lappend lines [format "vpeak_%s = %.4f" $level [dict get $result vpeak]]
    lappend lines [format "releases_%s = %d" $level [dict get $result releases]]
    lappend lines [format "hold_us_%s = %.4f" $level [dict get $result hold_us]]
    lappend lines [format "vafter_%s = %.4f" $level [dict get $result vafter]]
    if {![dict get $result released]} {
        lappend lines "# no release in [file tail $path]; the hold is the run length"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh benches/release.tcl LEVEL:FILE..."
        exit 2
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {
        foreach item $argv {
            if {![regexp {^([0-9]+kv):(\S+)$} $item -> level file]} {
                error "release: '$item' is not LEVEL:FILE, such as 1kv:zap_1kv_2ns.txt"
            }
            puts [release::report [file join $folder $file] $level]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
