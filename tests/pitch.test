# Tap contact pitch measured in the GDS

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root checks pitch.py]

# Measure one built cell
proc gds_pitch {cell kind args} {
    global root python script
    set output [exec $python $script [file join $root build gds $cell.gds] $kind {*}$args]
    if {![regexp {pitch_um = ([0-9.]+)} $output -> pitch]} { error "no pitch in: $output" }
    puts "  $cell: $kind+ tap cuts at [format %.3f $pitch] um"
    return $pitch
}

# Write a GDS of p+ tap cuts from rows of {y x x ...} in um
proc case_gds {name rows} {
    global python
    set folder [makeDirectory pitch_case]
    set gds [file join $folder $name.gds]
    set lines {}
    foreach row $rows {
        set y [lindex $row 0]
        foreach x [lrange $row 1 end] {
            lappend lines "box($x, $y)"
        }
    }
    set calls [join $lines \n]
    exec $python -c "import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('$name')
def box(x, y):
    left, bottom = round(x * 1000), round(y * 1000)
    top.shapes(layout.layer(66, 44)).insert(db.Box(left, bottom, left + 170, bottom + 170))
$calls
top.shapes(layout.layer(65, 44)).insert(db.Box(-1000, -1000, 20000, 20000))
top.shapes(layout.layer(94, 20)).insert(db.Box(-1000, -1000, 20000, 20000))
layout.write('$gds')"
    return $gds
}

proc case_pitch {name rows} {
    global python script
    set gds [case_gds $name $rows]
    try {
        set output [exec $python $script $gds p]
    } finally {
        removeDirectory pitch_case
    }
    regexp {pitch_um = ([0-9.]+)} $output -> pitch
    return $pitch
}

# Measure the asked pitch in built rings and tap stripes
test pitch-ring-thick-n {guard_ring_pad draws its ring at the asked 0.5 um} -body {
    gds_pitch guard_ring_pad n thick
} -result 0.500

test pitch-ring-thick-p {guard_ring_thick_p draws its ring at the asked 0.5 um} -body {
    gds_pitch guard_ring_thick_p p thick
} -result 0.500

test pitch-clamp-body {clamp_nfet_wide_ring draws ring and body taps at 0.68 um} -body {
    gds_pitch clamp_nfet_wide_ring p thick
} -result 0.680

test pitch-diode-ring {diode_pd2nw_small draws its n+ ladder and ring at 0.68 um} -body {
    gds_pitch diode_pd2nw_small n
} -result 0.680

test pitch-diode-default {diode_pw2nd_pad keeps the 0.34 um default} -body {
    gds_pitch diode_pw2nd_pad p
} -result 0.340

# Take the least step, in both orders, and a step just under the pitch
test pitch-case-regular {a row at 0.5 um} -body {
    case_pitch regular {{0 0 0.5 1.0 1.5}}
} -result 0.500

test pitch-case-short {one step of 0.495 um in a row at 0.5 um} -body {
    case_pitch short {{0 0 0.5 0.995 1.495}}
} -result 0.495

test pitch-case-rows-low-first {rows at 0.5 and 0.6 um} -body {
    case_pitch low_first {{0 0 0.5 1.0} {3 0 0.6 1.2}}
} -result 0.500

test pitch-case-rows-high-first {rows at 0.6 and 0.5 um} -body {
    case_pitch high_first {{0 0 0.6 1.2} {3 0 0.5 1.0}}
} -result 0.500

# Fail on inputs that give no pitch
test pitch-case-one-cut {a single cut fails} -body {
    case_pitch single {{0 0}}
} -returnCodes error -match glob -result {*fewer than two*}

test pitch-case-scattered {cuts that share no row or column fail} -body {
    case_pitch scattered {{0 0} {1 1}}
} -returnCodes error -match glob -result {*share a row or a column*}

test pitch-missing {a missing GDS fails} -body {
    exec $python $script [file join $root build gds no_such_cell.gds] n
} -returnCodes error -match glob -result {*cannot read*}

test pitch-garbled {a file that is not a GDS fails} -body {
    set gds [makeFile "not a stream file" garbled_pitch.gds]
    try {
        exec $python $script $gds n
    } finally {
        removeFile garbled_pitch.gds
    }
} -returnCodes error -match glob -result {*cannot read*}

test pitch-usage {a tap kind other than n or p fails with the usage} -body {
    exec $python $script [file join $root build gds guard_ring_pad.gds] x
} -returnCodes error -match glob -result {usage: pitch.py*}

# Exit 1 on a layout that cannot be read and 2 on a wrong command line
proc pitch_status {args} {
    global python script
    set code 0
    if {[catch {exec $python $script {*}$args} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} { set code [lindex $status 2] }
    }
    set message [lindex [split $message \n] end]
    puts "  pitch.py [lmap word $args {file tail $word}]: exit $code, $message"
    return [list $code $message]
}

test pitch-garbled-status {a file that is not a GDS exits 1} -body {
    set gds [makeFile "not a stream file" garbled_status.gds]
    try {
        lassign [pitch_status $gds n] code message
    } finally {
        removeFile garbled_status.gds
    }
    list $code [string match "pitch: cannot read *garbled_status.gds: *" $message]
} -result {1 1}

test pitch-missing-status {a missing GDS exits 1} -body {
    lassign [pitch_status [file join $root build gds no_such_cell.gds] n] code message
    list $code [string match "pitch: cannot read *no_such_cell.gds: *" $message]
} -result {1 1}

test pitch-option-first {an unknown option in place of the GDS exits 2 with the usage} -body {
    pitch_status --verbose n
} -result {2 {usage: pitch.py GDS n|p [thick]}}

test pitch-option-last {an unknown option after the tap kind exits 2 with the usage} -body {
    pitch_status [file join $root build gds guard_ring_pad.gds] n --verbose
} -result {2 {usage: pitch.py GDS n|p [thick]}}

cleanupTests
