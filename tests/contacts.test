# Contact resistance tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root calc contacts.tcl]
source [file join $root calc well_extract.tcl]
set cases [file join $root tests cases]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set tech [file join $pdk sky130A libs.tech magic sky130A.tech]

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

# Hold the p-well spreading estimate against hand figures at typical:
# gap 4400 Ohm/sq x 0.27 um / (2 x 10 fingers x 30 um) = 1.980 Ohm,
# under the fingers 4400 x 0.85 um / (12 x 10 x 30 um) = 1.039 Ohm,
# total 3.019 Ohm
test contacts-hand-well {well spreading estimate of diode_pw2nd_pad} -body {
    set result [contacts::cell diode_pw2nd_pad [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]]
    dict map {kind values} [dict get $result well] { format %.3f [lindex $values 0] }
} -result {gap 1.980 under 1.039 total 3.019}

# Hold the n-well estimate at hrhc against hand figures:
# gap 1350 Ohm/sq x 0.27 um / (2 x 10 x 30 um) = 0.60750 Ohm,
# under 1350 x 0.85 um / (12 x 10 x 30 um) = 0.31875 Ohm, total 0.92625 Ohm
test contacts-hand-well-pd2nw {well spreading estimate of diode_pd2nw_pad at hrhc} -body {
    set result [contacts::cell diode_pd2nw_pad [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]]
    dict map {kind values} [dict get $result well] { format %.6f [lindex $values 1] }
} -result {gap 0.607500 under 0.318750 total 0.926250}

# Run the calculation as a script and keep the cell, port and kind of every
# row that carries numbers
proc script_rows {args} {
    global root pdk
    set output [exec env PDK_ROOT=$pdk [info nameofexecutable] [file join $root calc contacts.tcl] {*}$args]
    set rows {}
    foreach line [split $output \n] {
        set number {[0-9]+\.[0-9]{4}}
        if {[regexp "^(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\d+|-)\\s+$number\\s+$number\\s+$number\$" $line -> cell port kind]} {
            lappend rows [list $cell $port $kind]
        }
    }
    return $rows
}

test contacts-script-rows {tclsh calc/contacts.tcl prints every terminal and well row of the pad-size cells} -body {
    script_rows
} -result {{diode_pw2nd_pad C ndic} {diode_pw2nd_pad A psc} {diode_pw2nd_pad well gap} {diode_pw2nd_pad well under} {diode_pw2nd_pad well total} {diode_pd2nw_pad A pdic} {diode_pd2nw_pad C nsc} {diode_pd2nw_pad well gap} {diode_pd2nw_pad well under} {diode_pd2nw_pad well total} {clamp_nfet_pad D mvndc} {clamp_nfet_pad S mvndc}}

test contacts-script-no-cell {the script exits 1 with a message for a cell with no layout script} -body {
    set code [catch {exec [info nameofexecutable] [file join $root calc contacts.tcl] nokit_diode} message options]
    list $code [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] \
        [string match "*no layout script for 'nokit_diode'*" $message]
} -result {1 CHILDSTATUS 1 1}

test contacts-script-no-kit {the script exits 1 with a message when PDK_ROOT holds no kit} -body {
    set code [catch {exec env PDK_ROOT=/nokit [info nameofexecutable] [file join $root calc contacts.tcl]} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*cannot read technology file*" $message]
} -result {1 1 1}

# Read the well-side port resistance of small netlists in ngspice: a 0.5 Ohm
# series resistor, then 1, 2 and 4 Ohm to the three diodes, gives
# 0.5 + 1 / (1 + 1/2 + 1/4) = 1.0714 Ohm in either order
test spread-netlist-three {pw2nd diodes behind 1, 2 and 4 Ohm at port A} -body {
    format %.4f [well_extract::port_resistance [file join $cases spread_three.spice] A [makeDirectory spread_case]]
} -cleanup { removeDirectory spread_case } -result 1.0714

test spread-netlist-reversed {pd2nw diodes behind 4, 2 and 1 Ohm at port C} -body {
    format %.4f [well_extract::port_resistance [file join $cases spread_three_reversed.spice] C [makeDirectory spread_case]]
} -cleanup { removeDirectory spread_case } -result 1.0714

test spread-netlist-wrong-port {a port the diodes do not reach reads through the shunts} -body {
    expr {[well_extract::port_resistance [file join $cases spread_three.spice] C [makeDirectory spread_case]] > 1e9}
} -cleanup { removeDirectory spread_case } -result 1

test spread-netlist-no-port {a port the netlist lacks fails} -body {
    well_extract::deck [well_extract::read_netlist [file join $cases spread_three.spice]] SUB
} -returnCodes error -match glob -result {*has no port 'SUB'*}

test spread-netlist-empty {an empty netlist fails} -body {
    well_extract::read_netlist [file join $cases spread_empty.spice]
} -returnCodes error -match glob -result {*no subcircuit*}

test spread-netlist-no-diode {a netlist without diodes fails} -body {
    well_extract::read_netlist [file join $cases spread_no_diode.spice]
} -returnCodes error -match glob -result {*no diode*}

test spread-netlist-garbled {an unreadable resistor value fails} -body {
    well_extract::read_netlist [file join $cases spread_garbled.spice]
} -returnCodes error -match glob -result {*cannot parse line 8*}

test spread-netlist-missing {a missing netlist fails} -body {
    well_extract::read_netlist [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*cannot read netlist*}

# Dry the kit's well sheets, two lines in each of the three variant groups
test spread-tech-dry-well {six well resist lines of the kit set to 1 mOhm/sq} -body {
    set folder [makeDirectory spread_tech]
    set count [well_extract::dry_tech $tech [file join $folder dry.tech] well]
    set handle [open [file join $folder dry.tech]]
    set text [read $handle]
    close $handle
    list $count [regexp -all -line {^\s*resist\s+\((pwell,isosub|nwell)\)/well\s+1\s*$} $text]
} -cleanup { removeDirectory spread_tech } -result {6 6}

test spread-tech-no-well {a technology file without well lines fails} -body {
    well_extract::dry_tech [file join $cases tech_no_hrhc.tech] [file join [temporaryDirectory] spread_dry.tech] well
} -returnCodes error -match glob -result {*no well resist line*}

test spread-tech-part {an unknown part fails} -body {
    well_extract::dry_tech $tech [file join [temporaryDirectory] spread_dry.tech] metal
} -returnCodes error -match glob -result {*unknown part 'metal'*}

test spread-magic-missing {a missing GDS fails} -body {
    well_extract::magic_extract [file join $cases no_such.gds] flat "" [file join [temporaryDirectory] spread_magic]
} -returnCodes error -match glob -result {*cannot read GDS*}

# Take the well part at each limit: the own run within 1% of signoff's 10 Ohm,
# and dry-well plus dry-wiring within 1 Ohm of it, from above and from below
test spread-part-inside {the well part is the total less the dry-well figure} -body {
    list [well_extract::well_part 10 10.09 2 8.9] [well_extract::well_part 10 9.91 2 7.1]
} -result {8 8}

foreach {name kit only} {own_high 10.11 8 own_low 9.89 8 sum_high 10 9.1 sum_low 10 6.9} {
    test spread-part-$name "the well part fails past its limit ($name)" -body {
        well_extract::well_part 10 $kit 2 $only
    } -returnCodes error -match glob -result {well_extract: *}
}

# Hold the spreading estimate at typical against signoff's "rc" extraction of
# the pad-size arrays, within a factor of 2 either way. well_extract::measure
# runs `signoff extract` with parasitics = "rc" into build/well_extract/signoff,
# then Magic's resistance extraction three times on the flattened GDS that
# signoff left in its log: with the kit's technology file, which must repeat
# signoff's figure within 1%, with the p-well and n-well sheets at 1 mOhm/sq
# (dry wells), and with every other resist and contact value at 1 mOhm/sq (dry
# wiring). Each netlist is read in one ngspice DC run in which every diode is
# replaced by a 0 V source from its well-side pin to one node, and 1 A is
# driven from that node out of the tap port (A of pw2nd, C of pd2nw). The
# well part is signoff's figure less the dry-well figure, and is refused
# unless the dry-well and dry-wiring figures add up to signoff's within 10%.
proc extracted_well {cell} {
    global root extracted_wells
    if {![info exists extracted_wells]} {
        set extracted_wells [well_extract::measure {diode_pw2nd_pad diode_pd2nw_pad} [file join $root build well_extract]]
    }
    dict get $extracted_wells $cell
}

foreach cell {diode_pw2nd_pad diode_pd2nw_pad} {
    test contacts-extract-$cell "$cell well estimate within a factor of 2 of the extraction" -body {
        set estimate [lindex [dict get [contacts::cell $cell [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]] well total] 0]
        set extracted [dict get [extracted_well $cell] well]
        set ratio [expr {$extracted / $estimate}]
        puts [format "  %s: estimate %.3f Ohm, extracted %.3f Ohm, ratio %.2f" $cell $estimate $extracted $ratio]
        expr {$ratio >= 0.5 && $ratio <= 2.0}
    } -result 1
}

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

# Exit 1 on a layout that cannot be read and 2 on a wrong command line
proc cuts_status {args} {
    global root
    set code 0
    if {[catch {exec [python_exe] [file join $root checks cuts.py] {*}$args} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} { set code [lindex $status 2] }
    }
    set message [lindex [split $message \n] end]
    puts "  cuts.py [lmap word $args {file tail $word}]: exit $code, $message"
    return [list $code $message]
}

test contacts-cuts-garbled-status {cuts.py exits 1 on a file that is not a GDS} -body {
    set gds [makeFile "not a stream file" garbled_status.gds]
    try {
        lassign [cuts_status $gds] code message
    } finally {
        removeFile garbled_status.gds
    }
    list $code [string match "cuts: cannot read *garbled_status.gds: *" $message]
} -result {1 1}

test contacts-cuts-missing-status {cuts.py exits 1 on a missing GDS} -body {
    set folder [makeDirectory cuts_missing]
    try {
        lassign [cuts_status [file join $folder none.gds]] code message
    } finally {
        removeDirectory cuts_missing
    }
    list $code [string match "cuts: cannot read *none.gds: *" $message]
} -result {1 1}

test contacts-cuts-option-alone {cuts.py exits 2 with the usage on an unknown option} -body {
    cuts_status --verbose
} -result {2 {usage: cuts.py GDS}}

test contacts-cuts-option-gds {cuts.py exits 2 with the usage on an unknown option before the GDS} -body {
    cuts_status --verbose [file join $root build gds guard_ring_small.gds]
} -result {2 {usage: cuts.py GDS}}

cleanupTests
