# IEC-like and CDM zaps

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches surge.tcl]
set cases [file join $root tests cases iec_cdm]
source $script

# Give the short-circuit figures of a case as the post step prints them
proc short_case {name {length 40e-9}} {
    global cases
    set figures [surge::short_figures [file join $cases $name] $length]
    set result [list \
        [format %.6f [dict get $figures ipeak_a_per_kv]] \
        [format %g [expr {[dict get $figures peak_time] * 1e9}]] \
        [format %.6f [dict get $figures i30ns_a_per_kv]]]
    puts "  $name: ipeak, ns, i30ns = $result"
    return $result
}

# Give the CDM report of case files in the order given
proc cdm_case {names {length 10e-9}} {
    global cases
    set paths [lmap name $names { file join $cases $name }]
    surge::cdm $paths $length
}

# Write a CDM zap whose core node peaks at a given voltage
proc write_cdm {name vcore} {
    makeFile [join [list \
        " time vcharge ipad vcore vpad" \
        " 0 0 0 0 0" \
        [format " 4e-10 500 12 %.8f 20" $vcore] \
        " 1e-8 500 0 1 1"] \n] $name
}

# Find the peak at either end of the run
test iec-peak-first {peak at the first point, per kV at 2 kV} -body {
    short_case short_peak_first.txt
} -result {3.500000 0 2.000000}

test iec-peak-last {peak at the last point, per kV at 2 kV} -body {
    short_case short_peak_last.txt
} -result {3.500000 40 3.000000}

test iec-peak-tie {the first of two equal magnitudes, of either sign} -body {
    surge::peak [dict create time {0 1 2 3} current {1 -3 3 2}] current
} -result {3 1}

# Interpolate at 30 ns on either side of a sample
test iec-30ns-before-sample {30 ns falls 1 ps before a sample} -body {
    lindex [short_case short_before_sample.txt] 2
} -result 1.000999

test iec-30ns-after-sample {30 ns falls 1 ps after a sample} -body {
    lindex [short_case short_after_sample.txt] 2
} -result 1.999001

# Take a probe at either end sample, and fail one just outside
test iec-value-first-sample {a probe at the first sample gives its value} -body {
    surge::value_at {time {0 1e-8} x {5 6}} x 0 probe
} -result 5

test iec-value-last-sample {a probe at the last sample gives its value} -body {
    surge::value_at {time {0 1e-8} x {5 6}} x 1e-8 probe
} -result 6

test iec-value-before-first {a probe 1 ps before the first sample fails} -body {
    surge::value_at {time {1e-9 1e-8} x {5 6}} x 0.999e-9 probe
} -returnCodes error -match glob -result {*'probe' starts at 1e-9 s, after 9.99e-10 s}

test iec-negative {a negative zap gives positive figures per kV} -body {
    short_case short_negative.txt
} -result {3.000000 0 1.500000}

# Require the run to reach 30 ns and the run length
test iec-ends-before-30ns {a run that ends 10 ps before 30 ns fails} -body {
    short_case short_ends_early.txt 20e-9
} -returnCodes error -match glob -result {*ends at 2.99900000e-08 s, before 3e-08 s*}

test iec-full-length {a run that ends at the run length passes} -body {
    lindex [short_case short_peak_first.txt 40e-9] 0
} -result 3.500000

test iec-short-length {a run that ends 1 ps before the run length fails} -body {
    short_case short_peak_first.txt 40.001e-9
} -returnCodes error -match glob -result {*before the run length*}

test iec-no-charge {a run with no charging step fails} -body {
    short_case short_no_charge.txt
} -returnCodes error -match glob -result {*no charging step*}

# Fail on files that give no figures
test iec-missing {a missing file fails} -body {
    short_case no_such.txt
} -returnCodes error -match glob -result {*cannot read*}

test iec-empty {an empty file fails} -body {
    short_case empty.txt
} -returnCodes error -match glob -result {*no header*}

test iec-one-point {a file of one point fails} -body {
    short_case short_one_point.txt
} -returnCodes error -match glob -result {*fewer than two points*}

test iec-garbled {a value that is not a number fails} -body {
    short_case short_garbled.txt
} -returnCodes error -match glob -result {*line 3 *holds '2.0000000e+0O', not a number*}

test iec-nan {a nan that ngspice wrote fails} -body {
    short_case short_nan.txt
} -returnCodes error -match glob -result {*'nan', not a number*}

test iec-cut-line {a line short of a column fails} -body {
    short_case short_cut_line.txt
} -returnCodes error -match glob -result {*line 4 *has 2 columns, not 3*}

test iec-no-header {a file without vector names fails} -body {
    short_case short_no_header.txt
} -returnCodes error -match glob -result {*no header*}

test iec-header-time-alone {a first line of time alone is no header} -body {
    short_case short_time_alone.txt
} -returnCodes error -match glob -result {*short_time_alone.txt' has no header*}

test iec-header-word-alone {a first line of one vector name is no header} -body {
    short_case short_word_alone.txt
} -returnCodes error -match glob -result {*short_word_alone.txt' has no header*}

test iec-no-current {a file without the short-circuit current fails} -body {
    short_case short_no_current.txt
} -returnCodes error -match glob -result {*no vector 'ishort'*}

test iec-backwards {time running backwards fails} -body {
    short_case short_backwards.txt
} -returnCodes error -match glob -result {*backwards*}

# Print the figures of both runs
test iec-report {short-circuit figures and the pad's peaks} -body {
    surge::iec [file join $cases short_before_sample.txt] [file join $cases pad.txt] 40e-9
} -result [join {
    {ipeak_a_per_kv = 3.000000}
    {# peak at 0.000 ns of a 1 kV zap}
    {i30ns_a_per_kv = 1.000999}
    {# at 30 ns after the step's start}
    {vcore_v = 9.000000}
    {# vcore_v peak at 2.000 ns}
    {vpad_v = 13.000000}
    {# vpad_v peak at 1.000 ns}
    {ipad_a = 2.900000}
    {# ipad_a peak at 1.000 ns}
} \n]

test iec-report-short-pad {a pad run short of the run length fails} -body {
    surge::iec [file join $cases short_peak_first.txt] [file join $cases pad.txt] 40.001e-9
} -returnCodes error -match glob -result {*short_peak_first.txt' ends at*}

# Take the worse polarity of each figure, in either order
set cdm_expected [join {
    {vcore_v = 9.000000}
    {# vcore_v from cdm_neg.txt, -0.5 kV, at 0.500 ns}
    {vpad_v = 20.000000}
    {# vpad_v from cdm_pos.txt, 0.5 kV, at 0.400 ns}
    {ipad_a = 12.500000}
    {# ipad_a from cdm_neg.txt, -0.5 kV, at 0.500 ns}
} \n]

test cdm-positive-first {the negative zap's core peak counts by its magnitude} -body {
    cdm_case {cdm_pos.txt cdm_neg.txt}
} -result $cdm_expected

test cdm-negative-first {the same figures with the files swapped} -body {
    cdm_case {cdm_neg.txt cdm_pos.txt}
} -result $cdm_expected

# Keep a peak 10 uV past the 6.5 V row past it in print
test cdm-past-row {a core peak of -6.50001 V prints above 6.5} -body {
    write_cdm past.txt -6.50001
    write_cdm low.txt 6.4
    set line [lindex [split [surge::cdm [list [file join [temporaryDirectory] low.txt] [file join [temporaryDirectory] past.txt]] 10e-9] \n] 0]
    list $line [expr {[lindex $line 2] > 6.5}]
} -result {{vcore_v = 6.500010} 1}

test cdm-below-row {a core peak of 6.49999 V prints below 6.5} -body {
    write_cdm below.txt 6.49999
    write_cdm low.txt -6.4
    set line [lindex [split [surge::cdm [list [file join [temporaryDirectory] below.txt] [file join [temporaryDirectory] low.txt]] 10e-9] \n] 0]
    list $line [expr {[lindex $line 2] < 6.5}]
} -result {{vcore_v = 6.499990} 1}

# Print a pad current that stays at 0 with the first sample's time
test cdm-zero-current {a pad current of 0 throughout prints 0 A at 0 ns} -body {
    lrange [split [cdm_case {cdm_zero.txt}] \n] 4 5
} -result {{ipad_a = 0.000000} {# ipad_a from cdm_zero.txt, 0.5 kV, at 0.000 ns}}

test cdm-zero-current-second {a zero pad current second leaves the first file's peak} -body {
    lrange [split [cdm_case {cdm_pos.txt cdm_zero.txt}] \n] 4 5
} -result {{ipad_a = 12.000000} {# ipad_a from cdm_pos.txt, 0.5 kV, at 0.400 ns}}

test cdm-short-length {a zap that ends 1 ps before the run length fails} -body {
    cdm_case {cdm_pos.txt cdm_neg.txt} 10.001e-9
} -returnCodes error -match glob -result {*cdm_pos.txt' ends at*}

test cdm-missing {a missing second zap fails} -body {
    cdm_case {cdm_pos.txt no_such.txt}
} -returnCodes error -match glob -result {*cannot read*}

test cdm-garbled {a zap file of the wrong vectors fails} -body {
    cdm_case {cdm_pos.txt short_peak_first.txt}
} -returnCodes error -match glob -result {*no vector 'ipad'*}

# Run as signoff does, and stop on bad arguments
test surge-script-iec {the script prints the IEC-like figures} -body {
    exec env SIGNOFF_DIR=$cases tclsh $script iec 40e-9 short_peak_last.txt pad.txt
} -match glob -result "ipeak_a_per_kv = 3.500000\n*\ni30ns_a_per_kv = 3.000000\n*\nvcore_v = 9.000000\n*"

test surge-script-cdm {the script prints the worse CDM figures} -body {
    exec env SIGNOFF_DIR=$cases tclsh $script cdm 10e-9 cdm_pos.txt cdm_neg.txt
} -result $cdm_expected

test surge-script-missing {the script exits 1 on a missing file} -body {
    set code [catch {exec env SIGNOFF_DIR=$cases tclsh $script iec 40e-9 short_peak_last.txt no_such.txt} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "*cannot read*" $message]
} -result {1 1}

test surge-script-usage {an IEC-like call with one file exits 2 with the usage} -body {
    set code [catch {exec tclsh $script iec 40e-9 short_peak_last.txt} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "usage:*" $message]
} -result {2 1}

test surge-script-bad-length {a run length that is not a number fails} -body {
    exec env SIGNOFF_DIR=$cases tclsh $script cdm 10ns cdm_pos.txt
} -returnCodes error -match glob -result {*not a positive number*}

# Run both networks into a short in ngspice, with $ROOT set to the project.
# signoff refuses a deck that instantiates none of the library's cells, so
# these cases hold the networks to the hand figures.
set run [makeDirectory iec_cdm_run]

test iec-cdm-networks-run {ngspice writes both short-circuit runs} -body {
    puts "  running tests/cases/iec_cdm/networks.sp in ngspice"
    set handle [open [file join $cases networks.sp]]
    set deck [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set handle [open [file join $run networks.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set here [pwd]
    cd $run
    try {
        exec env OMP_NUM_THREADS=1 ngspice -b networks.sp >& networks.log
    } finally {
        cd $here
    }
    lsort [glob -tails -directory $run *_short.txt]
} -result {cdm_short.txt iec_short.txt}

# Hold the IEC-like network to 1/330 A per V and its decay. The 1 ns ramp
# of the step lowers the peak by the factor tau/T (1 - exp(-T/tau)), 0.990,
# and raises the tail by tau/T (exp(T/tau) - 1), 1.010.
set tau [expr {330 * 150e-12}]
set ramp 1e-9

test iec-hand-peak {peak within 0.2% of 1/330 A/V with the ramp's factor} -body {
    set hand [expr {1e3 / 330 * $tau / $ramp * (1 - exp(-$ramp / $tau))}]
    set value [dict get [surge::short_figures [file join $run iec_short.txt] 150e-9] ipeak_a_per_kv]
    puts [format "  peak %.4f A/kV, hand %.4f A/kV (%.4f without the ramp)" $value $hand [expr {1e3 / 330}]]
    expr {abs($value / $hand - 1) < 0.002}
} -result 1

test iec-hand-30ns {30 ns current within 0.2% of the RC decay with the ramp's factor} -body {
    set hand [expr {1e3 / 330 * exp(-30e-9 / $tau) * $tau / $ramp * (exp($ramp / $tau) - 1)}]
    set value [dict get [surge::short_figures [file join $run iec_short.txt] 150e-9] i30ns_a_per_kv]
    puts [format "  30 ns %.4f A/kV, hand %.4f A/kV (%.4f without the ramp)" $value $hand [expr {1e3 / 330 * exp(-30e-9 / $tau)}]]
    expr {abs($value / $hand - 1) < 0.002}
} -result 1

# Hold the CDM network to the underdamped series RLC driven by a step. The
# 10 ps ramp changes the peak by less than 0.01%.
test cdm-hand-peak {peak current within 1% of the series RLC at 500 V} -body {
    set resistance 10.0
    set inductance 10e-9
    set capacitance 10e-12
    set damping [expr {$resistance / 2 * sqrt($capacitance / $inductance)}]
    set decay [expr {$resistance / (2 * $inductance)}]
    set ringing [expr {sqrt(1 / ($inductance * $capacitance) - $decay * $decay)}]
    set peak_time [expr {atan($ringing / $decay) / $ringing}]
    set hand [expr {500 / ($ringing * $inductance) * exp(-$decay * $peak_time) * sin($ringing * $peak_time)}]
    set wave [surge::read_wave [file join $run cdm_short.txt] {vcharge ishort}]
    surge::check_length $wave 10e-9 cdm_short.txt
    lassign [surge::peak $wave ishort] value when
    puts [format "  zeta %.3f, peak %.3f A at %.3f ns, hand %.3f A at %.3f ns" \
        $damping $value [expr {$when * 1e9}] $hand [expr {$peak_time * 1e9}]]
    list [expr {abs($value / $hand - 1) < 0.01}] [surge::level_kv $wave cdm_short.txt]
} -result {1 0.5}

removeDirectory iec_cdm_run
cleanupTests
