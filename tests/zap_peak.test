# Worst-rise figures of the pad zap benches

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches zap_peak.tcl]
source $script

# Write a zap file of a peak that decays from 20 ns, 10 ns steps to the end in s
proc write_zap {name vcore vpad {end 1.5e-6}} {
    set lines {}
    set steps [expr {int(round($end / 10e-9))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i == $steps ? $end : $i * 10e-9}]
        set shape [expr {$t < 20e-9 ? $t / 20e-9 : exp(-($t - 20e-9) / 150e-9)}]
        lappend lines [format " %.8e  %.8e  %.8e  %.8e" $t [expr {$vcore * $shape}] $t [expr {$vpad * $shape}]]
    }
    makeFile [join $lines \n] $name
}

proc worst_of {names {length 1.5e-6}} {
    set paths {}
    foreach name $names {
        lappend paths [file join [temporaryDirectory] $name]
    }
    zap_peak::report $paths $length
}

# Take the worse rise in either order
test zap_peak-worse-second {the 10 ns zap is worse} -body {
    write_zap fast.txt 5.1 6.2
    write_zap slow.txt 5.3 6.4
    worst_of {fast.txt slow.txt}
} -result "vcore = 5.300000\n# vcore from slow.txt\nvpad = 6.400000\n# vpad from slow.txt"

test zap_peak-worse-first {the 2 ns zap is worse} -body {
    write_zap fast.txt 5.3 6.4
    write_zap slow.txt 5.1 6.2
    worst_of {fast.txt slow.txt}
} -result "vcore = 5.300000\n# vcore from fast.txt\nvpad = 6.400000\n# vpad from fast.txt"

# Take vcore and vpad each from its own worse rise
test zap_peak-split {vcore from one rise and vpad from the other} -body {
    write_zap fast.txt 5.3 6.2
    write_zap slow.txt 5.1 6.4
    worst_of {fast.txt slow.txt}
} -result "vcore = 5.300000\n# vcore from fast.txt\nvpad = 6.400000\n# vpad from slow.txt"

# Keep a peak 10 uV past the 6.5 V row past it in print
test zap_peak-past-row {a peak of 6.50001 V prints above 6.5} -body {
    write_zap fast.txt 6.50001 7.0
    write_zap slow.txt 6.4 7.0
    set line [lindex [split [worst_of {fast.txt slow.txt}] \n] 0]
    list $line [expr {[lindex $line 2] > 6.5}]
} -result {{vcore = 6.500010} 1}

test zap_peak-below-row {a peak of 6.49999 V prints below 6.5} -body {
    write_zap fast.txt 6.49999 7.0
    write_zap slow.txt 6.4 7.0
    set line [lindex [split [worst_of {fast.txt slow.txt}] \n] 0]
    list $line [expr {[lindex $line 2] < 6.5}]
} -result {{vcore = 6.499990} 1}

# Require each zap to reach the run length
test zap_peak-full-length {a zap that ends at the run length passes} -body {
    write_zap full.txt 5.0 6.0 1.5e-6
    lindex [split [worst_of {full.txt}] \n] 0
} -result {vcore = 5.000000}

test zap_peak-short {a zap that ends 10 ps before the run length fails} -body {
    write_zap short.txt 5.0 6.0 1.49999e-6
    worst_of {short.txt}
} -returnCodes error -match glob -result {*before the run length*}

test zap_peak-short-second {a short second zap fails after a full first one} -body {
    write_zap full.txt 5.0 6.0
    write_zap short.txt 5.0 6.0 0.9e-6
    worst_of {full.txt short.txt}
} -returnCodes error -match glob -result {*short.txt' ends at 9.00000000e-07 s*}

# Fail on files that give no figures
test zap_peak-missing {a missing file fails} -body {
    write_zap fast.txt 5.0 6.0
    worst_of {fast.txt no_such.txt}
} -returnCodes error -match glob -result {*cannot read*}

test zap_peak-empty {an empty file fails} -body {
    makeFile "" empty.txt
    worst_of {empty.txt}
} -returnCodes error -match glob -result {*fewer than two points*}

test zap_peak-garbled {a value that is not a number fails} -body {
    makeFile " 0 0 0 0\n 1.5e-6 nan(ind) 1.5e-6 1.0\n" garbled.txt
    worst_of {garbled.txt}
} -returnCodes error -match glob -result {*not a number*}

test zap_peak-nan {a nan that ngspice wrote fails} -body {
    makeFile " 0 0 0 0\n 1.5e-6 nan 1.5e-6 1.0\n" nan.txt
    worst_of {nan.txt}
} -returnCodes error -match glob -result {*not a number*}

test zap_peak-columns {a line of three columns fails} -body {
    makeFile " 0 0 0 0\n 1.5e-6 1.0 1.5e-6\n" columns.txt
    worst_of {columns.txt}
} -returnCodes error -match glob -result {*3 columns*}

test zap_peak-backwards {time running backwards fails} -body {
    makeFile " 0 0 0 0\n 1.5e-6 1 1.5e-6 1\n 1e-6 1 1e-6 1\n" backwards.txt
    worst_of {backwards.txt}
} -returnCodes error -match glob -result {*backwards*}

test zap_peak-two-times {two different times on one line fail} -body {
    makeFile " 0 0 0 0\n 1.5e-6 1 1.4e-6 1\n" twotimes.txt
    worst_of {twotimes.txt}
} -returnCodes error -match glob -result {*unequal times 1.5e-6 and 1.4e-6}

# Run as signoff does, and stop on bad arguments
test zap_peak-script {the script prints the worse rise of its files} -body {
    write_zap fast.txt 5.1 6.4
    write_zap slow.txt 5.3 6.2
    exec env SIGNOFF_DIR=[temporaryDirectory] tclsh $script 1.5e-6 fast.txt slow.txt
} -result "vcore = 5.300000\n# vcore from slow.txt\nvpad = 6.400000\n# vpad from fast.txt"

test zap_peak-script-missing {the script exits 1 on a missing file} -body {
    set code [catch {exec env SIGNOFF_DIR=[temporaryDirectory] tclsh $script 1.5e-6 no_such.txt} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "*cannot read*" $message]
} -result {1 1}

test zap_peak-usage {one argument exits 2 with the usage} -body {
    set code [catch {exec tclsh $script 1.5e-6} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "usage:*" $message]
} -result {2 1}

test zap_peak-bad-length {a run length that is not a number fails} -body {
    write_zap fast.txt 5.0 6.0
    exec env SIGNOFF_DIR=[temporaryDirectory] tclsh $script 1.5us fast.txt
} -returnCodes error -match glob -result {*not a positive number*}

cleanupTests
