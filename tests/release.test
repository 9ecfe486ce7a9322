# Hold and release figures of the rail clamp bench

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches release.tcl]
source $script

# Rail of a decaying zap: 4 V over 0.5 us on top of 0.5 V, 10 ns steps to 3 us
proc rail {t} {
    expr {$t == 0 ? 0.0 : 4.0 * exp(-$t / 0.5e-6) + 0.5}
}

# Write a zap file from a gate procedure, with optional rail overrides
# given as a dict of step index and rail voltage
proc zap_file {name gate {overrides {}}} {
    set lines {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 10e-9}]
        set r [expr {[dict exists $overrides $i] ? [dict get $overrides $i] : [rail $t]}]
        lappend lines [format " %.6e  %.6e  %.6e  %.6e" $t $r $t [$gate $t $r]]
    }
    makeFile [join $lines \n] $name
}

proc gate_follows {t r} { return $r }
proc gate_clean {t r} { expr {$t < 1.2e-6 ? $r : 0.0} }
proc gate_chatter {t r} {
    expr {$t < 0.6e-6 || ($t >= 0.8e-6 && $t < 1.5e-6) ? $r : 0.0}
}
proc gate_noise {t r} {
    if {$t < 1.0e-6} { return $r }
    if {$t < 1.2e-6} { return [expr {$r / 2 + (int($t / 10e-9) % 2 ? 0.005 : -0.005)}] }
    return 0.0
}

proc figures {name} {
    release::figures [release::read_zap [file join [temporaryDirectory] $name]]
}

# Find one clean release and its hold
test release-clean {one release at 1.2 us} -body {
    zap_file clean.txt gate_clean
    set result [figures clean.txt]
    list [dict get $result releases] [format %.2f [dict get $result hold_us]] [format %.3f [dict get $result vpeak]]
} -result {1 1.20 4.421}

# Count every fall of a chattering gate
test release-chatter {two releases, the first at 0.6 us} -body {
    zap_file chatter.txt gate_chatter
    set result [figures chatter.txt]
    list [dict get $result releases] [format %.2f [dict get $result hold_us]]
} -result {2 0.60}

# Count no release while the gate follows the rail
test release-none {no release gives the run length as the hold} -body {
    zap_file none.txt gate_follows
    set result [figures none.txt]
    list [dict get $result releases] [format %.2f [dict get $result hold_us]] [dict get $result released]
} -result {0 3.00 0}

# Ignore 5 mV of noise around VDD / 2
test release-noise {a gate wiggling by 5 mV at the crossing counts once} -body {
    zap_file noise.txt gate_noise
    dict get [figures noise.txt] releases
} -result 1

# Take the highest rail after the release whichever bump comes first
test release-after-early {2.0 V at 1.3 us before 1.5 V at 2.5 us} -body {
    zap_file early.txt gate_clean {130 2.0 250 1.5}
    format %.2f [dict get [figures early.txt] vafter]
} -result 2.00

test release-after-late {1.5 V at 1.3 us before 2.0 V at 2.5 us} -body {
    zap_file late.txt gate_clean {130 1.5 250 2.0}
    format %.2f [dict get [figures late.txt] vafter]
} -result 2.00

# Leave a bump before the release out of the rail after it
test release-after-before {a 3.0 V bump at 1.0 us is before the release} -body {
    zap_file before.txt gate_clean {100 3.0}
    expr {[dict get [figures before.txt] vafter] < 3.0}
} -result 1

# Print the figures under the level as signoff reads them
test release-report {four figures under the level suffix} -body {
    zap_file report.txt gate_clean
    release::report [file join [temporaryDirectory] report.txt] 1kv
} -result "vpeak_1kv = 4.4208\nreleases_1kv = 1\nhold_us_1kv = 1.2000\nvafter_1kv = 0.8629"

# Fail on files that give no figures
test release-missing {a missing file fails} -body {
    release::read_zap [file join [temporaryDirectory] no_such.txt]
} -returnCodes error -match glob -result {*cannot read*}

test release-empty {an empty file fails} -body {
    makeFile "" empty.txt
    figures empty.txt
} -returnCodes error -match glob -result {*fewer than two points*}

test release-garbled {a value that is not a number fails} -body {
    makeFile " 0 0 0 0\n 1e-8 abc 1e-8 1.0\n" garbled.txt
    figures garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test release-nan {a nan that ngspice wrote fails} -body {
    makeFile " 0 0 0 0\n 1e-8 nan 1e-8 1.0\n 2e-8 1 2e-8 1\n" nan.txt
    figures nan.txt
} -returnCodes error -match glob -result {*line 2 of *nan.txt' holds 'nan', not a number}

test release-columns {a line of three columns fails} -body {
    makeFile " 0 0 0 0\n 1e-8 1.0 1e-8\n" columns.txt
    figures columns.txt
} -returnCodes error -match glob -result {*3 columns*}

test release-backwards {time running backwards fails} -body {
    makeFile " 0 0 0 0\n 2e-8 1 2e-8 1\n 1e-8 1 1e-8 1\n" backwards.txt
    figures backwards.txt
} -returnCodes error -match glob -result {*backwards*}

test release-two-times {two different times on one line fail} -body {
    makeFile " 0 0 0 0\n 1e-8 1 2e-8 1\n" twotimes.txt
    figures twotimes.txt
} -returnCodes error -match glob -result {*unequal times 1e-8 and 2e-8}

# Run as signoff does, and stop on bad arguments
test release-script {the script prints the figures of each file} -body {
    zap_file script.txt gate_clean
    exec env SIGNOFF_DIR=[temporaryDirectory] tclsh $script 2kv:script.txt
} -result "vpeak_2kv = 4.4208\nreleases_2kv = 1\nhold_us_2kv = 1.2000\nvafter_2kv = 0.8629"

test release-usage {no argument exits 2 with the usage} -body {
    set code [catch {exec tclsh $script} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "usage:*" $message]
} -result {2 1}

test release-bad-argument {an argument without a level fails} -body {
    exec env SIGNOFF_DIR=[temporaryDirectory] tclsh $script script.txt
} -returnCodes error -match glob -result {*not LEVEL:FILE*}

cleanupTests
