# Reader of ngspice wrdata files

namespace eval wrdata {
    variable pattern {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$}
}

# Give the lines of a file that hold words, as {number words}
proc wrdata::lines {who path} {
    if {![file isfile $path] || [catch {open $path} handle]} { error "$who: cannot read '$path'" }
    set text [read $handle]
    close $handle
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 0} { lappend lines [list $number $words] }
    }
    return $lines
}

# Fail on a line of the wrong width or with a word that is no plain number.
# nan, inf and hexadecimal words fail here, although Tcl reads them.
proc wrdata::check_line {who path number words count} {
    variable pattern
    if {[llength $words] != $count} {
        error "$who: line $number of '$path' has [llength $words] columns, not $count"
    }
    foreach word $words {
        if {![regexp $pattern $word]} { error "$who: line $number of '$path' holds '$word', not a number" }
    }
}

# Fail on a time before the last one, or on a repeated time when strict
proc wrdata::check_time {who path number time last strict} {
    if {$last eq ""} { return }
    if {$strict && $time <= $last} { error "$who: time does not rise at line $number of '$path'" }
    if {$time < $last} { error "$who: time runs backwards at line $number of '$path'" }
}

# Read a file written without wr_singlescale, of count vectors that each
# carry their own time column, into a list of {t value ...}
proc wrdata::paired {who path count} {
    set rows {}
    set last ""
    foreach entry [lines $who $path] {
        lassign $entry number words
        check_line $who $path $number $words [expr {2 * $count}]
        set times {}
        set values {}
        foreach {time value} $words {
            lappend times $time
            lappend values $value
        }
        set time [lindex $times 0]
        foreach other $times {
            if {$other != $time} {
                set shown [join [lrange $times 0 end-1] {, }]
                error "$who: line $number of '$path' has unequal times $shown and [lindex $times end]"
            }
        }
        check_time $who $path $number $time $last 0
        set last $time
        lappend rows [list $time {*}$values]
    }
    if {[llength $rows] < 2} { error "$who: '$path' holds fewer than two points" }
    return $rows
}

# Read a file written with wr_singlescale and wr_vecnames into a dict of the
# header's names, time first, and the rows. With strict set, every time must
# be later than the one before.
proc wrdata::named {who path {strict 0}} {
    set lines [lines $who $path]
    set names [lindex $lines 0 1]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$who: '$path' has no header of vector names starting with time"
    }
    set rows {}
    set last ""
    foreach entry [lrange $lines 1 end] {
        lassign $entry number words
        check_line $who $path $number $words [llength $names]
        set time [lindex $words 0]
        check_time $who $path $number $time $last $strict
        set last $time
        lappend rows $words
    }
    if {[llength $rows] < 2} { error "$who: '$path' holds fewer than two points" }
    return [dict create names $names rows $rows]
}
