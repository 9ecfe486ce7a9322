# Guard-ring closure around diodes and transistors

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root checks rings.py]
set ring_cases [file join $root tests cases rings]
set ring_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rings_test_[pid]]
file mkdir $ring_scratch

# Draw a case file as a GDS. A line is a keyword and lengths in um:
#   nwell|poly|hvi X0 Y0 X1 Y1     a box
#   ndiff|pdiff X0 Y0 X1 Y1        diffusion with its implant
#   tap n|p X0 Y0 X1 Y1            tap with its implant
#   ring n|p X0 Y0 X1 Y1 WIDTH     tap ring with its implant around an inner box
#   gap X0 Y0 X1 Y1                cut out of the tap, not the implant
#   cell NAME                      start another top cell
set ring_draw {
import os
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20)}
IMPLANT = {"n": "nsdm", "p": "psdm"}
source, target = sys.argv[1:]
layout = db.Layout()
layout.dbu = 0.001
cells = []


def start(name):
    cells.append((layout.create_cell(name), {layer: db.Region() for layer in LAYERS}, db.Region()))


def box(words):
    if len(words) != 4:
        raise ValueError
    x0, y0, x1, y1 = (round(float(word) * 1000) for word in words)
    return db.Box(x0, y0, x1, y1)


start(os.path.splitext(os.path.basename(target))[0])
for number, line in enumerate(open(source), 1):
    words = line.split("#")[0].split()
    if not words:
        continue
    shapes, gaps = cells[-1][1], cells[-1][2]
    keyword = words[0]
    try:
        if keyword == "cell" and len(words) == 2:
            start(words[1])
        elif keyword in ("nwell", "poly", "hvi"):
            shapes[keyword].insert(box(words[1:]))
        elif keyword in ("ndiff", "pdiff"):
            shapes["diff"].insert(box(words[1:]))
            shapes[IMPLANT[keyword[0]]].insert(box(words[1:]))
        elif keyword == "tap":
            shapes["tap"].insert(box(words[2:]))
            shapes[IMPLANT[words[1]]].insert(box(words[2:]))
        elif keyword == "ring" and len(words) == 7:
            inner = box(words[2:6])
            width = round(float(words[6]) * 1000)
            ring = db.Region(inner.enlarged(width, width)) - db.Region(inner)
            shapes["tap"] += ring
            shapes[IMPLANT[words[1]]] += ring
        elif keyword == "gap":
            gaps.insert(box(words[1:]))
        else:
            raise ValueError
    except (ValueError, KeyError, IndexError):
        sys.exit(f"{source}:{number}: cannot read '{line.strip()}'")

for cell, shapes, gaps in cells:
    shapes["tap"] -= gaps
    for name, pair in LAYERS.items():
        cell.shapes(layout.layer(*pair)).insert(shapes[name])
layout.write(target)
}

# Copy a built pad with one finger of its most-holed n+ ring opened at the
# bottom by one contact pitch, keeping only the layers that the check reads
set open_pad {
import sys

import klayout.db as db

source, target = sys.argv[1:]
layout = db.Layout()
layout.read(source)
top = layout.top_cells()[0]


def region(pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


ntap = region((65, 44)) & region((93, 44)) & region((64, 20))
ring = max(ntap.each(), key=lambda polygon: polygon.holes())
hole = min((polygon.bbox() for polygon in db.Region(ring).holes().each()),
           key=lambda box: (box.left, box.bottom))
middle = hole.center().x
cut = db.Box(middle - 170, ring.bbox().bottom - 100, middle + 170, hole.bottom + 10)
output = db.Layout()
output.dbu = layout.dbu
cell = output.create_cell("esd_pad_ring_gap")
for pair in [(65, 20), (65, 44), (64, 20), (66, 20), (93, 44), (94, 20)]:
    shapes = region(pair)
    if pair == (65, 44):
        shapes -= db.Region(cut)
    cell.shapes(output.layer(*pair)).insert(shapes)
output.write(target)
}

proc ring_gds {name} {
    global python ring_draw ring_cases ring_scratch
    set gds [file join $ring_scratch $name.gds]
    exec $python -c $ring_draw [file join $ring_cases $name.txt] $gds
    return $gds
}

# Run the check and return its count
proc unenclosed {args} {
    global python script
    set output [exec $python $script {*}$args]
    if {![regexp -line {^unenclosed = ([0-9]+)$} $output -> count]} { error "no count in: $output" }
    return $count
}

proc ring_count {args} {
    set files {}
    foreach name $args { lappend files [ring_gds $name] }
    set count [unenclosed {*}$files]
    puts "  [join $args {, }]: unenclosed $count"
    return $count
}

# Build the cells that the check reads
set ring_cells {esd_pad rc_clamp diode_pd2nw_pad diode_pw2nd_pad clamp_nfet_pad}
set rings_built 0
test rings-build {make builds the pad, the clamp and the pad-size primitives} -body {
    set targets {}
    foreach cell $ring_cells { lappend targets build/gds/$cell.gds }
    puts "  make [join $targets]"
    exec make -C $root {*}$targets 2>@1
    set rings_built 1
} -result 1

proc cell_count {cell} {
    global root rings_built
    if {!$rings_built} { error "$cell was not built" }
    set count [unenclosed [file join $root build gds $cell.gds]]
    puts "  $cell: unenclosed $count"
    return $count
}

# Find every device of the built cells enclosed
foreach cell $ring_cells {
    test rings-cell-$cell "every device of $cell is enclosed" -body {
        cell_count $cell
    } -result 0
}

test rings-cell-sum {the pad and the clamp together give one sum} -body {
    if {!$rings_built} { error "the cells were not built" }
    set output [exec $python $script [file join $root build gds esd_pad.gds] [file join $root build gds rc_clamp.gds]]
    list [regexp -all -line {^rings: .*: devices [0-9]+, unenclosed [0-9]+$} $output] \
        [regexp -all -line {^unenclosed = 0$} $output]
} -result {8 1}

test rings-pad-ring-gap {an opened DUP ring inside closed p+ latch-up rings is found} -body {
    if {!$rings_built} { error "esd_pad was not built" }
    set gds [file join $ring_scratch esd_pad_ring_gap.gds]
    exec $python -c $open_pad [file join $root build gds esd_pad.gds] $gds
    set count [unenclosed $gds]
    puts "  esd_pad with one DUP finger opened: unenclosed $count"
    return $count
} -result 1

# Enclose single devices in closed rings
test rings-closed-pd2nw {a pd2nw anode in a closed n+ ring} -body {
    ring_count closed_pd2nw
} -result 0

test rings-closed-pw2nd {a pw2nd cathode in a closed p+ ring} -body {
    ring_count closed_pw2nd
} -result 0

test rings-closed-pfet {a pfet in a closed n+ ring} -body {
    ring_count pfet_closed
} -result 0

test rings-progress {one line for each kind of device} -body {
    set output [exec $python $script [ring_gds closed_pd2nw]]
    regexp -all -line {^rings: .*closed_pd2nw.gds: (pd2nw|pfet|pw2nd|nfet): devices [0-9]+, unenclosed [0-9]+$} $output
} -result 4

# Count rings opened down to one grid step
test rings-gap-pitch {a p+ ring opened by 0.34 um} -body {
    ring_count gap_pitch
} -result 1

test rings-gap-grid {a p+ ring opened by 0.005 um} -body {
    ring_count gap_grid
} -result 1

# Find an open inner ring behind a closed outer one
test rings-nest-pd2nw-other {an open n+ ring inside a closed p+ ring} -body {
    ring_count nest_pd2nw_other
} -result 1

test rings-nest-pd2nw-same {an open n+ ring inside a closed n+ ring of the same n-well} -body {
    ring_count nest_pd2nw_same
} -result 1

test rings-nest-nfet-same {an open p+ ring inside a closed p+ ring} -body {
    ring_count nest_nfet_same
} -result 1

test rings-nest-pw2nd-other {an open p+ ring inside a closed n+ ring} -body {
    ring_count nest_pw2nd_other
} -result 1

test rings-nest-inner-closed-other {a closed n+ ring inside an open p+ ring} -body {
    ring_count nest_inner_closed_other
} -result 0

test rings-nest-inner-closed-same {a closed p+ ring inside an open p+ ring} -body {
    ring_count nest_inner_closed_same
} -result 0

# Count rings of the wrong type or well
test rings-pw2nd-n-ring {a pw2nd cathode inside a closed n+ ring only} -body {
    ring_count pw2nd_n_ring
} -result 1

test rings-wrong-type {a pd2nw anode inside a closed p+ ring only} -body {
    ring_count wrong_type
} -result 1

test rings-other-well {a pd2nw anode whose n+ ring lies in another n-well} -body {
    ring_count other_well
} -result 1

test rings-no-ring {a pd2nw anode and a pw2nd cathode with no tap} -body {
    ring_count no_ring
} -result 2

# Take unequal devices in both orders
test rings-two-closed-first {enclosed device drawn first and on the left} -body {
    ring_count two_closed_first
} -result 1

test rings-two-open-first {open device drawn first and on the left} -body {
    ring_count two_open_first
} -result 1

test rings-sum {counts of several inputs add up} -body {
    ring_count gap_pitch closed_pd2nw nest_pd2nw_other
} -result 2

# Judge clamp rows by the merged ring and body-tap stripes
test rings-row-stripe {a stripe joining both sides of a row ring} -body {
    ring_count row_stripe
} -result 0

test rings-row-stripe-open-end {a stripe joining one side of a row ring} -body {
    ring_count row_stripe_open_end
} -result 0

test rings-row-stripe-loose {a stripe joining neither side is nearest to both blocks} -body {
    ring_count row_stripe_loose
} -result 2

# Take the nearer of a closed ring and a loose stripe inside it
test rings-stripe-nearer {a loose stripe one grid step nearer than the ring} -body {
    ring_count stripe_nearer
} -result 1

test rings-stripe-tie {a loose stripe as near as the ring} -body {
    ring_count stripe_tie
} -result 1

test rings-stripe-farther {a loose stripe one grid step farther than the ring} -body {
    ring_count stripe_farther
} -result 0

test rings-stripe-nearer-left {a loose stripe one grid step nearer, on the other side} -body {
    ring_count stripe_nearer_left
} -result 1

test rings-stripe-farther-left {a loose stripe one grid step farther, on the other side} -body {
    ring_count stripe_farther_left
} -result 0

# Fail on inputs that give no count
test rings-no-device {rings with no device fail} -body {
    ring_count no_device
} -returnCodes error -match glob -result {*no diode or transistor*}

test rings-two-tops {two top cells fail} -body {
    ring_count two_tops
} -returnCodes error -match glob -result {*2 top cells, not one*}

test rings-missing {a missing GDS fails} -body {
    unenclosed [file join $ring_scratch no_such_cell.gds]
} -returnCodes error -match glob -result {*cannot read*}

test rings-garbled {a file that is not a GDS fails} -body {
    set gds [file join $ring_scratch garbled.gds]
    set handle [open $gds w]
    puts $handle "not a stream file"
    close $handle
    unenclosed $gds
} -returnCodes error -match glob -result {*cannot read*}

test rings-bad-among-good {a missing GDS after a good one fails} -body {
    unenclosed [ring_gds closed_pw2nd] [file join $ring_scratch no_such_cell.gds]
} -returnCodes error -match glob -result {*cannot read*}

test rings-usage {no input fails with the usage} -body {
    exec $python $script
} -returnCodes error -match glob -result {usage: rings.py*}

test rings-garbled-case {a case line the drawing script cannot read fails} -body {
    ring_gds garbled_case
} -returnCodes error -match glob -result {*cannot read 'ndiff 0 0 1'*}

# Hold the devices judged against the extracted netlist of the first layout
proc netlist_count {netlist args} {
    global ring_cases
    set files {}
    foreach name $args { lappend files [ring_gds $name] }
    set count [unenclosed --netlist [file join $ring_cases $netlist.spice] {*}$files]
    puts "  $netlist against [join $args {, }]: unenclosed $count"
    return $count
}

test rings-netlist-match {a netlist with the two drawn pw2nd fingers} -body {
    netlist_count netlist_two_pw2nd two_open_first
} -result 1

test rings-netlist-match-first {only the first layout is held to the netlist} -body {
    netlist_count netlist_two_pw2nd two_open_first closed_pd2nw
} -result 1

test rings-netlist-gates {each gate of a multi-finger block counts as one transistor} -body {
    netlist_count netlist_four_nfet row_fingers
} -result 0

test rings-netlist-gates-short {two extracted diodes against four drawn gates fail} -body {
    netlist_count netlist_two_pw2nd row_fingers
} -returnCodes error -match glob -result {*holds 2 pw2nd devices, but*has 0*}

test rings-netlist-fewer {a netlist with one device fewer than drawn fails} -body {
    netlist_count netlist_one_pw2nd two_open_first
} -returnCodes error -match glob -result {*holds 1 pw2nd devices, but*has 2*}

test rings-netlist-more {a netlist with one device more than drawn fails} -body {
    netlist_count netlist_three_pw2nd two_open_first
} -returnCodes error -match glob -result {*holds 3 pw2nd devices, but*has 2*}

test rings-netlist-garbled {an instance of no kit device fails} -body {
    netlist_count netlist_garbled two_open_first
} -returnCodes error -match glob -result {*line 4 of*names no single kit device*}

test rings-netlist-empty {a netlist with no device fails} -body {
    netlist_count netlist_empty two_open_first
} -returnCodes error -match glob -result {*no diode or transistor in*}

test rings-netlist-missing {a missing netlist fails} -body {
    unenclosed --netlist [file join $ring_scratch no_such.spice] [ring_gds two_open_first]
} -returnCodes error -match glob -result {*cannot read*}

test rings-netlist-usage {a netlist without a layout fails with the usage} -body {
    exec $python $script --netlist [file join $ring_cases netlist_two_pw2nd.spice]
} -returnCodes error -match glob -result {usage: rings.py*}

# Exit 1 on a layout that cannot be read and 2 on a wrong command line
proc ring_status {args} {
    global python script
    set code 0
    if {[catch {exec $python $script {*}$args} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} { set code [lindex $status 2] }
    }
    set message [lindex [split $message \n] end]
    puts "  rings.py [lmap word $args {file tail $word}]: exit $code, $message"
    return [list $code $message]
}

test rings-garbled-status {a file that is not a GDS exits 1} -body {
    set gds [file join $ring_scratch garbled_status.gds]
    set handle [open $gds w]
    puts $handle "not a stream file"
    close $handle
    lassign [ring_status $gds] code message
    list $code [string match "rings: cannot read *garbled_status.gds: *" $message]
} -result {1 1}

test rings-missing-status {a missing GDS exits 1} -body {
    lassign [ring_status [file join $ring_scratch no_such_cell.gds]] code message
    list $code [string match "rings: cannot read *no_such_cell.gds: *" $message]
} -result {1 1}

test rings-option-first {an unknown option before the GDS exits 2 with the usage} -body {
    ring_status --verbose [ring_gds closed_pw2nd]
} -result {2 {usage: rings.py [--netlist SPICE] GDS [GDS ...]}}

test rings-option-last {an unknown option after the GDS exits 2 with the usage} -body {
    ring_status [ring_gds closed_pw2nd] --verbose
} -result {2 {usage: rings.py [--netlist SPICE] GDS [GDS ...]}}

test rings-option-netlist {an unknown option in place of the netlist exits 2 with the usage} -body {
    ring_status --netlist --verbose [ring_gds closed_pw2nd]
} -result {2 {usage: rings.py [--netlist SPICE] GDS [GDS ...]}}

file delete -force $ring_scratch
cleanupTests
