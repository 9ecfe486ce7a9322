# Reader of ngspice wrdata files

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set wrdata_cases [file join $root tests cases wrdata]
source [file join $root benches wrdata.tcl]

# Read a case file of tests/cases/wrdata in one of both layouts
proc paired_case {name {count 2}} {
    global wrdata_cases
    set rows [wrdata::paired case [file join $wrdata_cases $name] $count]
    puts "  $name: [llength $rows] points"
    return $rows
}

proc named_case {name {strict 0}} {
    global wrdata_cases
    set table [wrdata::named case [file join $wrdata_cases $name] $strict]
    puts "  $name: [llength [dict get $table rows]] points of [dict get $table names]"
    return $table
}

# Read both layouts, skipping blank lines
test wrdata-paired {pairs of time and value give rows of one time and the values} -body {
    paired_case paired.txt
} -result {{0.00000000e+00 1.00000000e+00 2.00000000e+00} {1.00000000e-09 1.50000000e+00 2.50000000e+00} {2.00000000e-09 1.00000000e+00 2.00000000e+00}}

test wrdata-named {a header of vector names and the rows below it} -body {
    named_case named.txt
} -result {names {time vcore vpad} rows {{0.00000000e+00 1.00000000e+00 2.00000000e+00} {1.00000000e-09 1.50000000e+00 2.50000000e+00} {2.00000000e-09 1.00000000e+00 2.00000000e+00}}}

# Need two points
test wrdata-paired-two-points {two points pass} -body {
    llength [paired_case paired_two_points.txt]
} -result 2

test wrdata-paired-one-point {one point fails} -body {
    paired_case paired_one_point.txt
} -returnCodes error -match glob -result {case: '*paired_one_point.txt' holds fewer than two points}

test wrdata-named-two-points {a header and two points pass} -body {
    llength [dict get [named_case named_two_points.txt] rows]
} -result 2

test wrdata-named-one-point {a header and one point fail} -body {
    named_case named_one_point.txt
} -returnCodes error -match glob -result {case: '*named_one_point.txt' holds fewer than two points}

# Fail on a file that is missing, empty or blank
test wrdata-missing {a missing file fails} -body {
    paired_case no_such.txt
} -returnCodes error -match glob -result {case: cannot read '*no_such.txt'}

test wrdata-folder {a folder in place of a file fails} -body {
    wrdata::named case $wrdata_cases
} -returnCodes error -match glob -result {case: cannot read '*wrdata'}

test wrdata-paired-empty {an empty file fails} -body {
    paired_case empty.txt
} -returnCodes error -match glob -result {*empty.txt' holds fewer than two points}

test wrdata-paired-blank {a file of blank lines fails} -body {
    paired_case blank.txt
} -returnCodes error -match glob -result {*blank.txt' holds fewer than two points}

test wrdata-named-empty {an empty file has no header} -body {
    named_case empty.txt
} -returnCodes error -match glob -result {*empty.txt' has no header of vector names starting with time}

# Take only a first line that starts with time and names a vector as the header
test wrdata-named-time-alone {a first line of time alone is no header} -body {
    named_case named_time_alone.txt
} -returnCodes error -match glob -result {*named_time_alone.txt' has no header*}

test wrdata-named-word-alone {a first line of one vector name is no header, though a header follows} -body {
    named_case named_word_alone.txt
} -returnCodes error -match glob -result {*named_word_alone.txt' has no header*}

test wrdata-named-time-second {a header with time second is no header} -body {
    named_case named_time_second.txt
} -returnCodes error -match glob -result {*named_time_second.txt' has no header*}

test wrdata-named-no-header {numbers on the first line are no header} -body {
    named_case named_no_header.txt
} -returnCodes error -match glob -result {*named_no_header.txt' has no header*}

# Fail on a garbled line, naming its line in the file
test wrdata-paired-garbled {a letter O in a number fails} -body {
    paired_case paired_garbled.txt
} -returnCodes error -match glob -result {*line 2 of *paired_garbled.txt' holds '1.5000000e+0O', not a number}

test wrdata-paired-nan {a nan fails} -body {
    paired_case paired_nan.txt
} -returnCodes error -match glob -result {*line 2 of *' holds 'nan', not a number}

test wrdata-paired-hex {a hexadecimal word, which Tcl reads as a number, fails} -body {
    paired_case paired_hex.txt
} -returnCodes error -match glob -result {*line 2 of *' holds '0x10', not a number}

test wrdata-named-nan {a -nan below a header fails} -body {
    named_case named_nan.txt
} -returnCodes error -match glob -result {*line 3 of *named_nan.txt' holds '-nan', not a number}

test wrdata-paired-cut {a line one column short fails} -body {
    paired_case paired_cut.txt
} -returnCodes error -match glob -result {*line 2 of *paired_cut.txt' has 3 columns, not 4}

test wrdata-paired-wide {a line one column over fails} -body {
    paired_case paired_wide.txt
} -returnCodes error -match glob -result {*line 2 of *paired_wide.txt' has 5 columns, not 4}

test wrdata-paired-count {two vectors read as three fail on the width} -body {
    paired_case paired.txt 3
} -returnCodes error -match glob -result {*line 1 of *paired.txt' has 4 columns, not 6}

test wrdata-named-cut {a row shorter than the header fails} -body {
    named_case named_cut.txt
} -returnCodes error -match glob -result {*line 3 of *named_cut.txt' has 2 columns, not 3}

# Need one time on every line of pairs
test wrdata-paired-unequal {times 1 fs apart on one line fail} -body {
    paired_case paired_unequal.txt
} -returnCodes error -match glob -result {*line 2 of *' has unequal times 1.00000000e-09 and 1.00100000e-09}

test wrdata-paired-three-unequal {the third of three times apart fails} -body {
    paired_case paired_three_unequal.txt 3
} -returnCodes error -match glob -result {*line 2 of *' has unequal times 1.00000000e-09, 1.00000000e-09 and 1.00100000e-09}

# Fail on time that runs backwards, and on a repeated time when strict
test wrdata-paired-backwards {time 1 ps back fails} -body {
    paired_case paired_backwards.txt
} -returnCodes error -match glob -result {case: time runs backwards at line 3 of *paired_backwards.txt'}

test wrdata-paired-repeat {a repeated time passes} -body {
    llength [paired_case paired_repeat.txt]
} -result 3

test wrdata-named-backwards {time 1 ps back below a header fails} -body {
    named_case named_backwards.txt
} -returnCodes error -match glob -result {case: time runs backwards at line 4 of *named_backwards.txt'}

test wrdata-named-strict-backwards {time 1 ps back fails when strict} -body {
    named_case named_backwards.txt 1
} -returnCodes error -match glob -result {case: time does not rise at line 4 of *named_backwards.txt'}

test wrdata-named-repeat {a repeated time below a header passes} -body {
    llength [dict get [named_case named_repeat.txt] rows]
} -result 3

test wrdata-named-strict-repeat {a repeated time fails when strict} -body {
    named_case named_repeat.txt 1
} -returnCodes error -match glob -result {case: time does not rise at line 4 of *named_repeat.txt'}

# Load the reader from each post script's own folder, run from the project's
# root as signoff runs them and from another folder
foreach name {zap_peak release tlp surge fingers} {
    test wrdata-loads-$name "benches/$name.tcl finds the reader from the root and from tests" -body {
        set codes {}
        foreach {folder path} [list $root benches/$name.tcl [file join $root tests] ../benches/$name.tcl] {
            set here [pwd]
            cd $folder
            try {
                catch {exec env -u SIGNOFF_DIR -u SIGNOFF_NETLIST -u SIGNOFF_HEADER [info nameofexecutable] $path} message options
            } finally {
                cd $here
            }
            lappend codes [lindex [dict get $options -errorcode] 2] [string match "usage:*" $message]
        }
        puts "  $name: exit codes and usage [join $codes { }]"
        set codes
    } -result {2 1 2 1}
}

cleanupTests
