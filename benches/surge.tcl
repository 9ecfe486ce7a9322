#!/usr/bin/env tclsh
# Peaks of the IEC-like and CDM zaps

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval surge {
    # Time of the IEC-like current figure after the step's start, in s
    variable late 30e-9
}

# Read a wrdata file written with wr_singlescale and wr_vecnames into a dict
# of time and each named vector, as lists
proc surge::read_wave {path names} {
    set table [wrdata::named surge $path]

    # Find each vector's column from the header
    set header [dict get $table names]
    set columns [dict create time 0]
    foreach name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} { error "surge: '$path' has no vector '$name'" }
        dict set columns $name $column
    }

    # Keep the named columns of every row
    set wave [dict create]
    dict for {name column} $columns { dict set wave $name {} }
    foreach row [dict get $table rows] {
        dict for {name column} $columns { dict lappend wave $name [lindex $row $column] }
    }
    return $wave
}

# Fail a wave that stops before the run length in s
proc surge::check_length {wave length path} {
    set end [lindex [dict get $wave time] end]
    if {$end < $length * (1 - 1e-6)} {
        error "surge: '$path' ends at $end s, before the run length of $length s"
    }
}

# Give the largest magnitude of a vector and its time, the first of equals.
# The first sample stands as the peak until a larger one, so a vector that
# stays at 0 peaks at its first time.
proc surge::peak {wave name} {
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set best [expr {abs([lindex $values 0])}]
    set when [lindex $times 0]
    foreach t $times value $values {
        if {abs($value) > $best} {
            set best [expr {abs($value)}]
            set when $t
        }
    }
    return [list $best $when]
}

# Interpolate a vector linearly at a time inside the wave
proc surge::value_at {wave name when path} {
    set times [dict get $wave time]
    set values [dict get $wave $name]
    if {$when < [lindex $times 0]} {
        error "surge: '$path' starts at [lindex $times 0] s, after [format %g $when] s"
    }
    if {$when > [lindex $times end]} {
        error "surge: '$path' ends at [lindex $times end] s, before [format %g $when] s"
    }
    set index 0
    while {[lindex $times $index] < $when} { incr index }
    set after [lindex $times $index]
    if {$after == $when} { return [lindex $values $index] }
    set before [lindex $times $index-1]
    set low [lindex $values $index-1]
    set high [lindex $values $index]
    expr {$low + ($high - $low) * ($when - $before) / ($after - $before)}
}

# Read the zap level in kV, signed, from the charging step's last value
proc surge::level_kv {wave path} {
    set volts [lindex [dict get $wave vcharge] end]
    if {$volts == 0} { error "surge: '$path' holds no charging step" }
    expr {$volts / 1000.0}
}

# Give the short-circuit peak and the current at 30 ns, per kV, and the
# time of the peak. The run must reach the run length in s.
proc surge::short_figures {path length} {
    variable late
    set wave [read_wave $path {vcharge ishort}]
    check_length $wave $length $path
    set kv [level_kv $wave $path]
    lassign [peak $wave ishort] current when
    set current_late [value_at $wave ishort $late $path]
    dict create ipeak_a_per_kv [expr {$current / abs($kv)}] \
        i30ns_a_per_kv [expr {$current_late / $kv}] kv $kv peak_time $when
}

# Print the IEC-like figures, per kV into the short, and as delivered into
# the pad. Both runs must reach the run length in s.
proc surge::iec {short pad length} {
    variable late

    # Scale the short-circuit current per kV
    set figures [short_figures $short $length]
    set lines [list \
        [format "ipeak_a_per_kv = %.6f" [dict get $figures ipeak_a_per_kv]] \
        [format "# peak at %.3f ns of a %g kV zap" [expr {[dict get $figures peak_time] * 1e9}] [dict get $figures kv]] \
        [format "i30ns_a_per_kv = %.6f" [dict get $figures i30ns_a_per_kv]] \
        [format "# at %g ns after the step's start" [expr {$late * 1e9}]]]

    # Take the pad's peaks
    set wave [read_wave $pad {vcharge ipad vcore vpad}]
    check_length $wave $length $pad
    foreach {name figure} {vcore vcore_v vpad vpad_v ipad ipad_a} {
        lassign [peak $wave $name] value when
        lappend lines [format "%s = %.6f" $figure $value] [format "# %s peak at %.3f ns" $figure [expr {$when * 1e9}]]
    }
    return [join $lines \n]
}

# Print the worse peak of each pad figure over the zap files, and the file
# that gave it. Every zap must reach the run length in s.
proc surge::cdm {paths length} {
    set worst [dict create]
    foreach path $paths {
        set wave [read_wave $path {vcharge ipad vcore vpad}]
        check_length $wave $length $path
        set kv [level_kv $wave $path]
        foreach name {vcore vpad ipad} {
            lassign [peak $wave $name] value when
            if {![dict exists $worst $name] || $value > [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list $value $when [file tail $path] $kv]
            }
        }
    }
    set lines {}
    foreach {name figure} {vcore vcore_v vpad vpad_v ipad ipad_a} {
        lassign [dict get $worst $name] value when file kv
        lappend lines [format "%s = %.6f" $figure $value] \
            [format "# %s from %s, %g kV, at %.3f ns" $figure $file $kv [expr {$when * 1e9}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/surge.tcl iec LENGTH_S SHORT_FILE PAD_FILE\n       tclsh benches/surge.tcl cdm LENGTH_S FILE..."
    set kind [lindex $argv 0]
    if {!($kind eq "iec" && [llength $argv] == 4) && !($kind eq "cdm" && [llength $argv] >= 3)} {
        puts stderr $usage
        exit 2
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {
        set length [lindex $argv 1]
        if {![string is double -strict $length] || $length <= 0} {
            error "surge: the run length '$length' is not a positive number of seconds"
        }
        set paths {}
        foreach file [lrange $argv 2 end] {
            lappend paths [file join $folder $file]
        }
        if {$kind eq "iec"} {
            puts [surge::iec {*}$paths $length]
        } else {
            puts [surge::cdm $paths $length]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
