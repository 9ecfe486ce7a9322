# Contact resistance tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root calc contacts.tcl]
set cases [file join $root tests cases]
set tech [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech magic sky130A.tech]

# Read the kit's contact values at both variants
test contacts-tech-values {n+ and p+ diode contacts, typical and hrhc} -body {
    set typical [contacts::read_tech $tech ""]
    set high [contacts::read_tech $tech hrhc]
    list [dict get $typical contact ndic] [dict get $high contact ndic] \
         [dict get $typical contact psc] [dict get $high contact psc] \
         [dict get $typical resist pwell] [dict get $high resist nwell]
} -result {185.0 280.0 585.0 840.0 4400.0 1350.0}

# Hold the n+ finger contacts of the pad-size array against a hand count:
# 2 columns fit in 0.85 um, (0.85 - 0.12 - 0.17) / 0.34 + 1 = 2.6, and 88
# cuts fit in 30 um, (30 - 0.16 - 0.17) / 0.34 + 1 = 88.3, so 10 fingers
# give 1760 cuts and 280 Ohm / 1760 = 0.159 Ohm at hrhc
test contacts-hand-pw2nd {cathode contact resistance of diode_pw2nd_pad} -body {
    set result [contacts::cell diode_pw2nd_pad [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]]
    set row [lindex [dict get $result terminals] 0]
    list [lindex $row 0] [lindex $row 2] [format %.4f [lindex $row 4]]
} -result {C 1760 0.1591}

# Hold the p-well spreading estimate against a hand figure:
# 4400 Ohm/sq x 0.27 um / (2 x 10 fingers x 30 um) = 1.98 Ohm
test contacts-hand-well {well spreading estimate of diode_pw2nd_pad} -body {
    set result [contacts::cell diode_pw2nd_pad [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]]
    format %.3f [lindex [dict get $result well] 1]
} -result 1.980

# Reject technology files that cannot give the figures
test contacts-tech-missing {a missing file fails} -body {
    contacts::read_tech [file join $cases no_such.tech] hrhc
} -returnCodes error -match glob -result {*cannot read*}

test contacts-tech-no-variant {a file without hrhc fails} -body {
    contacts::read_tech [file join $cases tech_no_hrhc.tech] hrhc
} -returnCodes error -match glob -result {*no ngspice variant '(hrhc)'*}

test contacts-tech-garbled {an unreadable contact value fails} -body {
    contacts::read_tech [file join $cases tech_garbled.tech] hrhc
} -returnCodes error -match glob -result {*cannot parse line*}

test contacts-no-sample {a cell with no layout script fails} -body {
    contacts::sample no_such_cell
} -returnCodes error -match glob -result {*no layout script*}

# Count the cuts that Magic wrote and compare with the generator's arithmetic
proc gds_cuts {cell} {
    global root env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set output [exec $python [file join $root checks cuts.py] [file join $root build gds $cell.gds]]
    regexp {n_cuts = (\d+)} $output -> n
    regexp {p_cuts = (\d+)} $output -> p
    puts "  $cell: $n n+ cuts and $p p+ cuts in the GDS"
    return [list $n $p]
}

proc drawn_cuts {cell} {
    global tech
    set result [contacts::cell $cell [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]]
    set counts {}
    foreach row [dict get $result terminals] { lappend counts [lindex $row 2] }
    return $counts
}

test contacts-gds-pw2nd {n+ fingers and p+ taps of diode_pw2nd_pad} -body {
    expr {[gds_cuts diode_pw2nd_pad] eq [drawn_cuts diode_pw2nd_pad]}
} -result 1

test contacts-gds-pd2nw {n+ ladder of diode_pd2nw_pad} -body {
    expr {[lindex [gds_cuts diode_pd2nw_pad] 0] == [lindex [drawn_cuts diode_pd2nw_pad] 1]}
} -result 1

test contacts-gds-clamp {drain and source cuts of clamp_nfet_pad} -body {
    lassign [drawn_cuts clamp_nfet_pad] drain source
    expr {[lindex [gds_cuts clamp_nfet_pad] 0] == $drain + $source}
} -result 1

test contacts-gds-missing {a missing GDS fails} -body {
    gds_cuts no_such_cell
} -returnCodes error -match glob -result {*cannot read*}

# Write a GDS with one metal1 box and no contact, and one that is not a GDS
proc python_exe {} {
    global env
    expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}
}

test contacts-gds-no-cut {a GDS without diffusion contacts fails} -body {
    set folder [makeDirectory cuts_case]
    set gds [file join $folder plain.gds]
    exec [python_exe] -c "import klayout.db as db
layout = db.Layout()
top = layout.create_cell('plain')
top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
layout.write('$gds')"
    try {
        exec [python_exe] [file join $root checks cuts.py] $gds
    } finally {
        removeDirectory cuts_case
    }
} -returnCodes error -match glob -result {*no diffusion contact*}

test contacts-gds-garbled {a file that is not a GDS fails} -body {
    set gds [makeFile "not a stream file" garbled.gds]
    try {
        exec [python_exe] [file join $root checks cuts.py] $gds
    } finally {
        removeFile garbled.gds
    }
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
