# TLP I-V post step and plot

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches tlp.tcl]
set plot [file join $root benches tlp_plot.tcl]
set cases [file join $root tests cases tlp]
source $script

# Average one case file over the window of a pulse from 5 ns, 100 ns wide
proc window_of {name} {
    global cases
    set points [tlp::read_pulse [file join $cases $name]]
    set result {}
    foreach value [tlp::quasi_static $points 5e-9 100e-9] {
        lappend result [format %.9f $value]
    }
    puts "  $name: vpad, current and vcore average to $result"
    return $result
}

proc ron_of {name} {
    global cases
    set ron [tlp::ron [tlp::read_table [file join $cases $name]]]
    puts "  $name: Ron [format %.6f $ron] Ohm"
    return [format %.6f $ron]
}

# Write a flat pulse of 100 ns from 10 ns with 10 ns edges into the scratch folder
proc write_pulse {name vpad current vcore} {
    set lines {}
    foreach {t level} {0 0 10e-9 0 20e-9 1 40e-9 1 85e-9 1 100e-9 1 110e-9 1 120e-9 0 130e-9 0} {
        lappend lines [format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e" \
            $t [expr {$vpad * $level}] $t [expr {$current * $level}] $t [expr {$vcore * $level}]]
    }
    makeFile [join $lines \n] $name
}

# Write the pulses of a pad with a Ron of 2 Ohm above 1.2 V
proc write_pulses {} {
    write_pulse tlp_2v.txt 1.5 0.01 1.4
    write_pulse tlp_20v.txt 1.8 0.3 1.7
    write_pulse tlp_40v.txt 2.6 0.7 2.3
    write_pulse tlp_80v.txt 4.2 1.5 3.5
}

proc run_post {args} {
    global script
    exec env SIGNOFF_DIR=[temporaryDirectory] tclsh $script {*}$args
}

# Weight the window by time
test tlp-trapezoid {the flat top of a trapezoid averages to its height} -body {
    window_of trapezoid.txt
} -result {5.000000000 0.800000000 4.000000000}

test tlp-ramp {a ramp sampled unevenly averages to its value at the window's middle} -body {
    window_of ramp.txt
} -result {5.250000000 0.850000000 1.300000000}

test tlp-trapezoid-rule {the trapezoid rule between samples, not their mean} -body {
    set points [tlp::read_pulse [file join $cases ramp.txt]]
    format %.9f [tlp::average $points 1 76e-9 90e-9]
} -result {5.150000000}

# Keep the window inside the data
test tlp-ends-inside {data that end 1 ps past the window pass} -body {
    window_of ends_inside.txt
} -result {5.000000000 0.800000000 4.000000000}

test tlp-ends-outside {data that end 1 ps before the window's close fail} -body {
    window_of ends_outside.txt
} -returnCodes error -match glob -result {*lies outside the data*}

test tlp-begins-inside {data that begin 1 ps before the window pass} -body {
    window_of begins_inside.txt
} -result {5.000000000 0.800000000 4.000000000}

test tlp-begins-outside {data that begin 1 ps after the window's open fail} -body {
    window_of begins_outside.txt
} -returnCodes error -match glob -result {*lies outside the data*}

test tlp-empty-window {a window of no width fails} -body {
    set points [tlp::read_pulse [file join $cases trapezoid.txt]]
    tlp::average $points 1 80e-9 80e-9
} -returnCodes error -match glob -result {*is empty*}

# Fit Ron in either order of the points
test tlp-line-rising {a line of 1.5 Ohm with rising current} -body {
    ron_of line_rising.txt
} -result {1.500000}

test tlp-line-falling {the same line with falling current} -body {
    ron_of line_falling.txt
} -result {1.500000}

test tlp-three-at-limit {three points, the lowest at exactly 0.1 A, give a Ron} -body {
    ron_of three_at_limit.txt
} -result {6.000000}

test tlp-two-below-limit {a lowest point of 0.0999 A leaves two, which fail} -body {
    ron_of two_below_limit.txt
} -returnCodes error -match glob -result {*only 2 points reach 0.1 A, fewer than 3*}

test tlp-never {a curve that stays below 0.1 A gives no Ron} -body {
    ron_of never.txt
} -returnCodes error -match glob -result {*never conducts*}

test tlp-one-point {a table of one point fails} -body {
    ron_of one_row.txt
} -returnCodes error -match glob -result {*1 points, fewer than two*}

test tlp-slope-one-current {points at one current give no slope} -body {
    tlp::slope {{0.5 3} {0.5 4}}
} -returnCodes error -match glob -result {*no slope*}

# Fail on data files that give no point
test tlp-missing {a missing pulse file fails} -body {
    tlp::read_pulse [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*cannot read*}

test tlp-empty {an empty pulse file fails} -body {
    tlp::read_pulse [file join $cases empty.txt]
} -returnCodes error -match glob -result {*fewer than two points*}

test tlp-garbled {a nan in a pulse file fails} -body {
    tlp::read_pulse [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*line 2 *holds 'nan', not a number*}

test tlp-columns {a line of five columns fails} -body {
    tlp::read_pulse [file join $cases columns.txt]
} -returnCodes error -match glob -result {*5 columns, not 6*}

test tlp-unequal-times {unequal times on one line fail} -body {
    tlp::read_pulse [file join $cases unequal_times.txt]
} -returnCodes error -match glob -result {*unequal times*}

test tlp-backwards {time running backwards fails} -body {
    tlp::read_pulse [file join $cases backwards.txt]
} -returnCodes error -match glob -result {*backwards*}

# Fail on tables that give no curve
test tlp-table-missing {a missing table fails} -body {
    tlp::read_table [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*cannot read*}

test tlp-table-garbled {a letter O in a number fails} -body {
    tlp::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*line 3 *'0.6O0000', not a number*}

test tlp-table-untitled {a table without its title line fails} -body {
    tlp::read_table [file join $cases table_untitled.txt]
} -returnCodes error -match glob -result {*title line*}

test tlp-table-columns {a row of three columns fails} -body {
    tlp::read_table [file join $cases table_columns.txt]
} -returnCodes error -match glob -result {*3 columns, not 4*}

# Write the table sorted by charge voltage
test tlp-write-table {the writer sorts by charge and reads back} -body {
    set path [file join [temporaryDirectory] written_iv.txt]
    tlp::write_table $path {{40 6 0.6 5} {2.5 1.7 0.004 1.65} {10 3.25 0.1 2.7}}
    set handle [open $path]
    set text [read $handle]
    close $handle
    puts "  wrote [llength [tlp::read_table $path]] rows"
    set text
} -cleanup {
    file delete $path
} -result "# TLP I-V written by benches/tlp.tcl: charge_v vpad_v i_a vcore_v
2.5 1.700000 0.004000 1.650000
10 3.250000 0.100000 2.700000
40 6.000000 0.600000 5.000000
"

# Run as signoff does
test tlp-script {the script prints Ron and writes the table} -body {
    write_pulses
    set output [run_post 10e-9 100e-9 80:tlp_80v.txt 2:tlp_2v.txt 40:tlp_40v.txt 20:tlp_20v.txt]
    set rows [tlp::read_table [file join [temporaryDirectory] tlp_iv.txt]]
    puts "  [lindex [split $output \n] 0] from [llength $rows] rows"
    list [lindex [split $output \n] 0] [lsearch -all -inline -index 0 -subindices $rows *]
} -cleanup {
    file delete [file join [temporaryDirectory] tlp_iv.txt]
} -result {{ron_ohm = 2.000000} {2 20 40 80}}

test tlp-script-missing {the script exits 1 on a missing pulse file} -body {
    write_pulses
    set code [catch {run_post 10e-9 100e-9 2:tlp_2v.txt 20:tlp_20v.txt 40:tlp_40v.txt 60:tlp_60v.txt} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "*cannot read*tlp_60v.txt*" $message]
} -result {1 1}

test tlp-script-never {the script exits 1 on a pad that never conducts, after writing its table} -body {
    write_pulse low_1v.txt 0.5 0.001 0.5
    write_pulse low_2v.txt 1.2 0.02 1.1
    set code [catch {run_post 10e-9 100e-9 1:low_1v.txt 2:low_2v.txt} message options]
    set rows [tlp::read_table [file join [temporaryDirectory] tlp_iv.txt]]
    puts "  the table of a pad that never conducts holds [llength $rows] rows"
    list [lindex [dict get $options -errorcode] 2] $message [llength $rows]
} -cleanup {
    file delete [file join [temporaryDirectory] tlp_iv.txt]
} -result {1 {tlp: the pad never conducts, no point reaches 0.1 A} 2}

test tlp-script-late-window {a window past the data exits 1} -body {
    write_pulses
    run_post 50e-9 100e-9 2:tlp_2v.txt 20:tlp_20v.txt 40:tlp_40v.txt 80:tlp_80v.txt
} -returnCodes error -match glob -result {*lies outside the data*}

test tlp-script-one-pulse {a single pulse is too few} -body {
    write_pulses
    set code [catch {run_post 10e-9 100e-9 80:tlp_80v.txt} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "usage:*" $message]
} -result {2 1}

test tlp-script-bad-item {an item without its charge voltage fails} -body {
    write_pulses
    run_post 10e-9 100e-9 tlp_2v.txt 20:tlp_20v.txt 40:tlp_40v.txt
} -returnCodes error -match glob -result {*is not CHARGE:FILE*}

test tlp-script-nan-start {a start of nan fails} -body {
    write_pulses
    run_post nan 100e-9 2:tlp_2v.txt 20:tlp_20v.txt
} -returnCodes error -match glob -result {*not a number of seconds*}

test tlp-script-bad-width {a width that is not a number fails} -body {
    write_pulses
    run_post 10e-9 100ns 2:tlp_2v.txt 20:tlp_20v.txt
} -returnCodes error -match glob -result {*not a number of seconds*}

# Draw the plot; a missing gnuplot fails here
test tlp-plot {the plot names its generator and table after the XML declaration} -body {
    set svg [file join [temporaryDirectory] tlp.svg]
    file delete -force $svg
    set here [pwd]
    cd $root
    try {
        exec tclsh $plot tests/cases/tlp/run $svg
    } finally {
        cd $here
    }
    set handle [open $svg]
    set lines [split [read $handle] \n]
    close $handle
    puts "  drew [llength $lines] lines of SVG"
    list [string match {<\?xml *} [lindex $lines 0]] [lindex $lines 1] \
        [expr {[lsearch -glob $lines {*<svg*}] > 1}] \
        [expr {[lsearch -glob $lines {*ESD design window*}] >= 0}] \
        [expr {[lsearch -glob $lines {*2 kV HBM peak, 1.358 A*}] >= 0}]
} -cleanup {
    file delete $svg
} -result {1 {<!-- Generated by benches/tlp_plot.tcl from tests/cases/tlp/run/tlp_iv.txt -->} 1 1 1}

test tlp-plot-missing {a folder without a table fails} -body {
    exec tclsh $plot [file join $cases no_such] [file join [temporaryDirectory] none.svg]
} -returnCodes error -match glob -result {*cannot read*}

test tlp-plot-garbled {a garbled table fails and writes no SVG} -body {
    set folder [makeDirectory garbled_run]
    file copy -force [file join $cases table_garbled.txt] [file join $folder tlp_iv.txt]
    set svg [file join [temporaryDirectory] garbled.svg]
    file delete -force $svg
    set code [catch {exec tclsh $plot $folder $svg} message]
    list $code [string match "*not a number*" $message] [file exists $svg]
} -result {1 1 0}

test tlp-plot-usage {one argument exits 2 with the usage} -body {
    set code [catch {exec tclsh $plot [file join $cases run]} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "usage:*" $message]
} -result {2 1}

cleanupTests
