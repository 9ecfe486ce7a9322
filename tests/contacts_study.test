# Contact study tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches study contacts_r.tcl]
source [file join $root calc contacts_study.tcl]
set cases [file join $root tests cases contacts_study]
set work [file join [tcltest::temporaryDirectory] contacts_study_[pid]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set tech [file join $pdk sky130A libs.tech magic sky130A.tech]

# Measure a case netlist in ngspice and print the figure
proc measure {name} {
    global cases work
    set value [format %.5f [contacts_r::resistance [file join $cases $name.spice] $work]]
    puts "  $name: $value Ohm"
    return $value
}

# Measure the hand-known networks
test contacts_study-two-fingers {two clamp fingers, 4/3 Ohm} -body {
    measure two_fingers
} -result 1.33333

test contacts_study-port-order {the same fingers with the ports in another order} -body {
    measure two_fingers_ports
} -result 1.33333

test contacts_study-diode-pair {two diode fingers behind a shared ring, 2.55263 Ohm} -body {
    measure diode_pair
} -result 2.55263

test contacts_study-three-nodes {a finger line with nodes up to the source pin and no more} -body {
    measure three_nodes
} -result 3.00000

# Read the shorted pins in either order of drain and source
test contacts_study-pins {drain and source pins of both fingers, the second drawn source first} -body {
    lmap device [dict get [contacts_r::read_netlist [file join $cases two_fingers.spice]] devices] {
        lrange $device 2 3
    }
} -result {{d1 s1} {s2 d2}}

test contacts_study-deck {the deck drives D and holds S} -body {
    set deck [contacts_r::deck [contacts_r::read_netlist [file join $cases two_fingers_ports.spice]]]
    list [regexp -line {^Ventry zap D 0$} $deck] [regexp -line {^Vexit S 0 0$} $deck] \
        [regexp -all -line {^Vshort\d+ } $deck]
} -result {1 1 2}

# Refuse what cannot be measured
test contacts_study-missing {a missing netlist fails} -body {
    contacts_r::resistance [file join $cases missing.spice] $work
} -returnCodes error -match glob -result {contacts_r: cannot read netlist *}

test contacts_study-garbled {a resistor value that is no number fails} -body {
    contacts_r::read_netlist [file join $cases garbled.spice]
} -returnCodes error -match glob -result {contacts_r: cannot parse line 5 of *R1 s1 S one}

test contacts_study-unknown-model {a device of another model fails} -body {
    contacts_r::read_netlist [file join $cases unknown_model.spice]
} -returnCodes error -match glob -result {contacts_r: cannot parse line 4 of *pfet*}

test contacts_study-short-device {a finger line one node short of the source pin fails} -body {
    contacts_r::read_netlist [file join $cases short_device.spice]
} -returnCodes error -match glob -result {contacts_r: cannot parse line 4 of *}

test contacts_study-mixed {fingers and diodes in one cell fail} -body {
    contacts_r::read_netlist [file join $cases mixed.spice]
} -returnCodes error -match glob -result {contacts_r: * mixes the models *}

test contacts_study-no-ends {a subcircuit without .ends fails} -body {
    contacts_r::read_netlist [file join $cases no_ends.spice]
} -returnCodes error -match glob -result {contacts_r: subcircuit 'no_ends' * has no .ends}

test contacts_study-no-device {wiring without a finger fails} -body {
    contacts_r::read_netlist [file join $cases no_device.spice]
} -returnCodes error -match glob -result {contacts_r: no study device in *}

test contacts_study-no-port {a cell without its source port fails} -body {
    contacts_r::deck [contacts_r::read_netlist [file join $cases no_port.spice]]
} -returnCodes error -result {contacts_r: 'no_port' has no port 'S'}

# Name the ports of Magic's netlist from signoff's
test contacts_study-labels {label1x is D and label0x is S, so 1 + 3 Ohm} -body {
    set names [contacts_r::label_names [file join $cases labels_signoff.spice] [file join $cases labels_flat.spice]]
    list $names [format %.5f [contacts_r::resistance [file join $cases labels_flat.spice] $work $names]]
} -result {{S D} 4.00000}

test contacts_study-labels-extra {a port label that signoff does not name fails} -body {
    contacts_r::label_names [file join $cases labels_signoff.spice] [file join $cases labels_flat_extra.spice]
} -returnCodes error -match glob -result {contacts_r: * gives no name for port 'label2x' *}

test contacts_study-labels-conflict {a label named after two ports fails} -body {
    contacts_r::label_names [file join $cases labels_conflict.spice] [file join $cases labels_flat.spice]
} -returnCodes error -match glob -result {contacts_r: * names label1x both D and S}

test contacts_study-names-count {names that do not match the ports in number fail} -body {
    contacts_r::deck [contacts_r::read_netlist [file join $cases labels_flat.spice]] {D S G}
} -returnCodes error -match glob -result {contacts_r: 'flat' has ports label0x label1x against the names D S G}

# Set every extract contact of every variant to 1 mOhm and nothing else
test contacts_study-dry {three contact lines of the extract section, none of the wiring section} -body {
    set path [file join $work dry.tech]
    set changed [contacts_r::dry_contacts [file join $cases small.tech] $path]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list $changed [regexp -all -line {^\s*contact\s+\S+\s+1\M} $text] [regexp -line {^ resist \(allm1\)/metal1\s+125$} $text] \
        [regexp -line {^ contact mcon\s+9500$} $text] [regexp -line {^ contact mcon 170 } $text]
} -result {3 3 1 0 1}

test contacts_study-dry-missing {a missing technology file fails} -body {
    contacts_r::dry_contacts [file join $cases missing.tech] [file join $work dry.tech]
} -returnCodes error -match glob -result {contacts_r: cannot read technology file *}

test contacts_study-dry-none {a technology file without extract contacts fails} -body {
    contacts_r::dry_contacts [file join $cases no_extract_contact.tech] [file join $work dry.tech]
} -returnCodes error -match glob -result {contacts_r: no contact line in the extract section of *}

# Hold the estimate of a small clamp against a hand count at typical.
# Each 2 um finger fits 5 cuts, 2 drain and 4 source stripes of 1 column
# take 2 and 3, so D has 4 cuts (185/4 = 46.25 Ohm) and S 12 (15.4167 Ohm).
# One body stripe holds 3 cuts at 0.68 um. Each stripe has 5 mcon and
# 2 x 6 via1 cuts, 9.3/5 + 4.5/12 = 2.235 Ohm, and 0.0625 Ohm/sq x 2 / (3 x
# 0.81) = 0.05144 Ohm along the strap. 2 drains and 4 sources take 3/4 of
# each, 1.67625 Ohm of cuts and 0.03858 Ohm of strap. One row needs no join. The 9.27 um bus of 2 um gives 2/3 x 0.125 x 4.635 = 0.38625 Ohm.
test contacts_study-clamp-hand {estimate of a small clamp} -body {
    set result [contacts_study::cell clamp_small $cases [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]]
    set counts [dict get $result counts]
    list [dict get $counts body] [dict get $counts D] [dict get $counts S] \
        [dict map {part value} [dict get $result typ] { format %.5f $value }]
} -result {3 4 12 {contact_D 46.25000 contact_S 15.41667 vias 1.67625 straps 0.03858 bus 0.38625 joins 0.00000 total 63.76775}}

test contacts_study-clamp-pad {full clamp counts agree with calc/contacts.tcl for clamp_nfet_pad} -body {
    set typical [contacts::read_tech $tech ""]
    set high [contacts::read_tech $tech hrhc]
    set study [contacts_study::cell clamp_cs_9999 [file join $root layout study] $typical $high]
    set pad [contacts::cell clamp_nfet_pad $typical $high]
    list [dict get $study counts D] [dict get $study counts S] \
        [lmap row [dict get $pad terminals] { lindex $row 2 }]
} -result {4416 5520 {4416 5520}}

# Hold the diode metal against hand figures at typical. The lower ring side
# of 20.65 um gives 0.125 x 20.65 / (3 x 0.75) = 1.14722 Ohm and the 11
# uprights of 30.54 um 0.125 x 30.54 / (3 x 0.75) / 11 = 0.15424 Ohm. Each
# finger gives 0.0625 x 30 / (3 x 0.85) / 10 = 0.07353 Ohm and the 20.11 um
# bus 0.125 x 20.11 / (12 x 4) = 0.05237 Ohm.
test contacts_study-diode-hand {estimate of diode_cs_99, whose well part calc/contacts.tcl gives diode_pw2nd_pad} -body {
    set result [contacts_study::cell diode_cs_99 [file join $root layout study] [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]]
    list [dict get $result counts C] \
        [dict map {part value} [dict remove [dict get $result typ] contact_A contact_C total] { format %.3f $value }]
} -result {1760 {well_gap 1.980 well_under 1.039 ring 1.301 fingers 0.126}}

# Share a join from its centre among the rows. Two rows 44.42 um apart each
# draw half over 22.21 um of an 8 um bus, 0.125 x 22.21 / 8 x 1/2 = 0.17352
# Ohm. Three rows 1 um apart on 1 Ohm/um give 2 x 1/3 x 1/3 = 0.22222 Ohm.
test contacts_study-joins {join resistance for one, two and three rows} -body {
    list [contacts_study::join_resistance 1 1000 1.0] \
        [format %.5f [contacts_study::join_resistance 2 44420 [expr {0.125 / 8000}]]] \
        [format %.5f [contacts_study::join_resistance 3 1000 0.001]]
} -result {0.0 0.17352 0.22222}

test contacts_study-clamp-past {one drain contact past what fits fails} -body {
    contacts_study::cell clamp_past $cases [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]
} -returnCodes error -match glob -result {clamp_nfet: -drain_contacts *}

test contacts_study-no-script {a missing study script fails} -body {
    contacts_study::sample nothing_here $cases
} -returnCodes error -match glob -result {contacts_study: no layout script for 'nothing_here' *}

test contacts_study-no-call {a script without a call for its cell fails} -body {
    contacts_study::sample no_call $cases
} -returnCodes error -match glob -result {contacts_study: * has no generator call that draws 'no_call'}

test contacts_study-other-generator {a generator without an estimate fails} -body {
    contacts_study::cell mos_array $cases [contacts::read_tech $tech ""] [contacts::read_tech $tech hrhc]
} -returnCodes error -result {contacts_study: no study estimate for generator 'mos_array'}

file delete -force $work
cleanupTests
