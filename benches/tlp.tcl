#!/usr/bin/env tclsh
# Quasi-static I-V of the pad under TLP

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval tlp {
    # Open and close of the averaging window, as fractions of the pulse
    # width, after Design and characterization of system level electrostatic
    # discharge (ESD) protection solutions, section 1.2.5
    variable open 0.7
    variable close 0.9

    # A point conducts at this current and above, in A
    variable conducting 0.1
    variable fewest 3

    variable table tlp_iv.txt
}

# Read a wrdata file of time, vpad, time, itlp, time, vcore into a list of
# {t vpad itlp vcore}
proc tlp::read_pulse {path} {
    wrdata::paired tlp $path 3
}

# Give the value of column at time t, by linear interpolation
proc tlp::value_at {points column t} {
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        set t1 [lindex $point 0]
        if {$t1 >= $t} {
            set t0 [lindex $previous 0]
            set y0 [lindex $previous $column]
            set y1 [lindex $point $column]
            if {$t1 == $t0} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    error "tlp: time $t lies past the data"
}

# Average a column over the window from to, weighting by time with the
# trapezoid rule, because ngspice's time steps are far from even
proc tlp::average {points column from to} {
    if {$to <= $from} { error "tlp: the window from $from s to $to s is empty" }
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$from < $first || $to > $last} {
        error "tlp: the window from $from s to $to s lies outside the data from $first s to $last s"
    }

    # Take the window's edges and the samples between them
    set samples [list [list $from [value_at $points $column $from]]]
    foreach point $points {
        set t [lindex $point 0]
        if {$t > $from && $t < $to} { lappend samples [list $t [lindex $point $column]] }
    }
    lappend samples [list $to [value_at $points $column $to]]

    # Sum the trapezoids
    set area 0.0
    set previous [lindex $samples 0]
    foreach sample [lrange $samples 1 end] {
        lassign $previous t0 y0
        lassign $sample t1 y1
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
        set previous $sample
    }
    return [expr {$area / ($to - $from)}]
}

# Average one pulse over its window into {vpad current vcore}
proc tlp::quasi_static {points start width} {
    variable open
    variable close
    set from [expr {$start + $open * $width}]
    set to [expr {$start + $close * $width}]
    set result {}
    foreach column {1 2 3} {
        lappend result [average $points $column $from $to]
    }
    return $result
}

# Give the slope dV/dI of the least-squares line through {current voltage}
# pairs
proc tlp::slope {pairs} {
    set count [llength $pairs]
    if {$count < 2} { error "tlp: a line needs two points, not $count" }
    set sum_i 0.0
    set sum_v 0.0
    foreach pair $pairs {
        lassign $pair current voltage
        set sum_i [expr {$sum_i + $current}]
        set sum_v [expr {$sum_v + $voltage}]
    }
    set mean_i [expr {$sum_i / $count}]
    set mean_v [expr {$sum_v / $count}]
    set spread 0.0
    set product 0.0
    foreach pair $pairs {
        lassign $pair current voltage
        set spread [expr {$spread + ($current - $mean_i) ** 2}]
        set product [expr {$product + ($current - $mean_i) * ($voltage - $mean_v)}]
    }
    if {$spread == 0} { error "tlp: the points share one current, so they give no slope" }
    return [expr {$product / $spread}]
}

# Fit Ron to the rows {charge vpad current vcore} that conduct
proc tlp::ron {rows} {
    variable conducting
    variable fewest
    if {[llength $rows] < 2} { error "tlp: the I-V holds [llength $rows] points, fewer than two" }
    set pairs {}
    foreach row $rows {
        lassign $row charge vpad current vcore
        if {$current >= $conducting} { lappend pairs [list $current $vpad] }
    }
    if {[llength $pairs] == 0} {
        error "tlp: the pad never conducts, no point reaches $conducting A"
    }
    if {[llength $pairs] < $fewest} {
        error "tlp: only [llength $pairs] points reach $conducting A, fewer than $fewest"
    }
    return [slope $pairs]
}

# Sort rows by charge voltage
proc tlp::by_charge {rows} {
    return [lsort -real -index 0 $rows]
}

# Write rows {charge vpad current vcore} as the I-V table
proc tlp::write_table {path rows} {
    set lines [list "# TLP I-V written by benches/tlp.tcl: charge_v vpad_v i_a vcore_v"]
    foreach row [by_charge $rows] {
        lassign $row charge vpad current vcore
        lappend lines [format "%g %.6f %.6f %.6f" $charge $vpad $current $vcore]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Read the I-V table back into rows {charge vpad current vcore}
proc tlp::read_table {path} {
    if {![file readable $path]} { error "tlp: cannot read '$path'" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    if {![string match "# TLP I-V*" [lindex $lines 0]]} {
        error "tlp: '$path' does not begin with the title line of a TLP I-V table"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        wrdata::check_line tlp $path $number $words 4
        lappend rows $words
    }
    if {[llength $rows] < 2} { error "tlp: '$path' holds [llength $rows] points, fewer than two" }
    return $rows
}

# Turn pulses {charge path ...} into rows, write the table and report Ron
proc tlp::report {pulses start width table} {
    set rows {}
    foreach {charge path} $pulses {
        set points [read_pulse $path]
        lappend rows [list $charge {*}[quasi_static $points $start $width]]
    }
    set rows [by_charge $rows]
    write_table $table $rows
    set ron [ron $rows]

    variable conducting
    set fitted 0
    foreach row $rows {
        if {[lindex $row 2] >= $conducting} { incr fitted }
    }
    set lines [list [format "ron_ohm = %.6f" $ron] "# fit through the $fitted points at $conducting A and above"]
    foreach row $rows {
        lassign $row charge vpad current vcore
        lappend lines [format "# %g V: %.4g A, vpad %.4f V, vcore %.4f V" $charge $current $vpad $vcore]
    }
    return [join $lines \n]
}

# START_S is the time at which the pulse passes half height on its rise
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh benches/tlp.tcl START_S WIDTH_S CHARGE:FILE CHARGE:FILE..."
        exit 2
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {
        lassign $argv start width
        foreach {name value} [list start $start width $width] {
            if {![regexp $wrdata::pattern $value] || $value < 0} {
                error "tlp: the pulse $name '$value' is not a number of seconds"
            }
        }
        if {$width <= 0} { error "tlp: the pulse width '$width' is not positive" }
        set pulses {}
        foreach item [lrange $argv 2 end] {
            if {![regexp {^([0-9]+([.][0-9]*)?):(\S+)$} $item -> charge - file]} {
                error "tlp: '$item' is not CHARGE:FILE, such as 20:tlp_20v.txt"
            }
            lappend pulses $charge [file join $folder $file]
        }
        puts [tlp::report $pulses $start $width [file join $folder $tlp::table]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
