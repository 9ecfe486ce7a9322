# Zap-path metal width per ampere

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root checks zap_metal.py]
set zap_cases [file join $root tests cases zap_metal]
set zap_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] zap_metal_test_[pid]]
file mkdir $zap_scratch

# Draw a case file as a GDS. A line is a keyword and lengths in um:
#   ndiode|pdiode X0 Y0 X1 Y1    diode finger with its implant, marker and contacts
#   ptap|ntap X0 Y0 X1 Y1        tap stripe with its implant and contacts
#   ndiff X0 Y0 X1 Y1            n+ diffusion for a transistor
#   poly|nwell|mcon X0 Y0 X1 Y1  a box
#   m1..m5|via1..via4 X0 Y0 X1 Y1
#   pin LEVEL X0 Y0 X1 Y1        pin box on a metal level
#   label NET LEVEL X Y          text on a metal level
# A third argument "swap" draws the case with x and y swapped.
set zap_draw {
import os
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nwell": (64, 20), "nsdm": (93, 44),
          "psdm": (94, 20), "diode": (81, 23), "mcon": (67, 44), "m1": (68, 20), "m2": (69, 20),
          "m3": (70, 20), "m4": (71, 20), "m5": (72, 20), "via1": (68, 44), "via2": (69, 44),
          "via3": (70, 44), "via4": (71, 44)}
if len(sys.argv) not in (3, 4) or sys.argv[3:] not in ([], ["swap"]):
    sys.exit("usage: draw CASE GDS [swap]")
source, target = sys.argv[1:3]
swap = sys.argv[3:] == ["swap"]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(os.path.splitext(os.path.basename(target))[0])


def box(words):
    if len(words) != 4:
        raise ValueError
    left, bottom, right, top = (round(float(word) * 1000) for word in words)
    if swap:
        return db.Box(bottom, left, top, right)
    return db.Box(left, bottom, right, top)


def put(name, shape):
    cell.shapes(layout.layer(*LAYERS[name])).insert(shape)


def contacts(shape):
    put("mcon", shape.enlarged(-200, -200))


for number, line in enumerate(open(source), 1):
    words = line.split("#")[0].split()
    if not words:
        continue
    keyword = words[0]
    try:
        if keyword in ("ndiode", "pdiode"):
            shape = box(words[1:])
            for name in ("diff", "diode", "nsdm" if keyword == "ndiode" else "psdm"):
                put(name, shape)
            contacts(shape)
        elif keyword in ("ptap", "ntap"):
            shape = box(words[1:])
            put("tap", shape)
            put("psdm" if keyword == "ptap" else "nsdm", shape)
            contacts(shape)
        elif keyword == "ndiff":
            put("diff", box(words[1:]))
            put("nsdm", box(words[1:]))
        elif keyword in LAYERS:
            put(keyword, box(words[1:]))
        elif keyword == "pin":
            cell.shapes(layout.layer(67 + int(words[1]), 16)).insert(box(words[2:]))
        elif keyword == "label" and len(words) == 5:
            x, y = (round(float(word) * 1000) for word in words[3:])
            spot = db.Trans(y, x) if swap else db.Trans(x, y)
            cell.shapes(layout.layer(67 + int(words[2]), 5)).insert(db.Text(words[1], spot))
        else:
            raise ValueError
    except (ValueError, KeyError, IndexError):
        sys.exit(f"{source}:{number}: cannot read '{line.strip()}'")
layout.write(target)
}

proc zap_gds {name {swap {}}} {
    global python zap_draw zap_cases zap_scratch
    set gds [file join $zap_scratch $name[expr {$swap eq "swap" ? "_swap" : ""}].gds]
    if {![file exists $gds]} {
        exec $python -c $zap_draw [file join $zap_cases $name.txt] $gds {*}$swap
    }
    return $gds
}

# Run the check and return its figure at one level
proc zap_figure {gds currents {level 1kv}} {
    global python script
    set output [exec $python $script --gds $gds --currents $currents]
    if {![regexp -line "^um_per_a_$level = (\[0-9.\]+)\$" $output -> figure]} {
        error "no figure at $level in: $output"
    }
    puts "  [file tail $gds] with [file tail $currents]: $figure um/A at $level"
    return $figure
}

proc zap_case {layout currents {swap {}}} {
    global zap_cases
    return [zap_figure [zap_gds $layout $swap] [file join $zap_cases $currents.currents]]
}

# Run the check where it must fail, and return its message
proc zap_failure {gds currents} {
    global python script
    if {![catch {exec $python $script --gds $gds --currents $currents} message]} {
        error "the check passed: $message"
    }
    puts "  [file tail $currents]: [lindex [split $message \n] end]"
    return $message
}

proc near {value expected {tolerance 1e-3}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Hold a strap just past the limit on both sides
test zap-strap-under {a 1 um strap at 100.1 mA reads just under 10 um/A} -body {
    set figure [zap_case single single_under]
    list [expr {$figure < 10}] [near $figure [expr {1 / 0.1001}]]
} -result {1 1}

test zap-strap-over {a 1 um strap at 99.9 mA reads just over 10 um/A} -body {
    set figure [zap_case single single_over]
    list [expr {$figure > 10}] [near $figure [expr {1 / 0.0999}]]
} -result {1 1}

# Take the narrower of two straps in either order
test zap-two-narrow-first {the 0.8 um strap sets the figure when it comes first} -body {
    near [zap_case two two] [expr {0.8 / 0.05}]
} -result 1

test zap-two-narrow-last {the 0.8 um strap sets the figure when it comes last} -body {
    near [zap_case two_swapped two] [expr {0.8 / 0.05}]
} -result 1

# Judge a finger strap at the measured share, never at 1/N
test zap-dr8-measured {0.70 um straps of ten fingers fail at the 80 mA largest share} -body {
    set figure [zap_case dr8 dr8_measured]
    list [expr {$figure < 10}] [near $figure 8.75]
} -result {1 1}

test zap-dr8-mean {the same straps would pass at 1/N of the zap} -body {
    set figure [zap_case dr8 dr8_mean]
    list [expr {$figure > 10}] [near $figure [expr {0.70 / 0.0667}]]
} -result {1 1}

# Judge a bus, and the strap of a lone finger, at the whole zap current,
# and no dead-end stub
test zap-neck {a 0.5 um neck in the bus carries the whole 100 mA zap} -body {
    near [zap_case neck neck] [expr {0.5 / 0.1}]
} -result 1

test zap-stub {a dead-end stub on the bus carries no zap current} -body {
    near [zap_case stub stub] [expr {1.0 / 0.1}]
} -result 1

# Count the fingers that share a stripe
test zap-nfet-shared-drain {a drain stripe between two gates carries two shares} -body {
    near [zap_case nfet nfet] [expr {1.0 / (2 * 0.02)}]
} -result 1

test zap-nfet-short-stripe {a drain stripe shorter than its gates are long is rated along the gate width} -body {
    near [zap_case nfet_short nfet_short] [expr {0.5 / (2 * 0.02)}]
} -result 1

test zap-tap-stripe {a tap stripe between two fingers carries half of each, an outer one half of one} -body {
    near [zap_case tap tap] [expr {0.5 / 0.02}]
} -result 1

# Read the same figure with x and y swapped, and rate a square finger,
# which has no long axis, the same way in both
test zap-tap-stripe-swap {the tap case drawn with x and y swapped reads the same 25 um/A} -body {
    near [zap_case tap tap swap] [expr {0.5 / 0.02}]
} -result 1

test zap-square {a 0.8 um strap over a square finger reads 0.8 um wide} -body {
    near [zap_case square square] [expr {0.8 / 0.05}]
} -result 1

test zap-square-swap {the square finger drawn with x and y swapped reads 0.8 um wide too} -body {
    near [zap_case square square swap] [expr {0.8 / 0.05}]
} -result 1

test zap-square-links {two 0.4 um links just past a square finger are rated as part of its strap} -body {
    near [zap_case square_links square] [expr {0.8 / 0.05}]
} -result 1

test zap-square-links-swap {the same links drawn with x and y swapped are rated the same} -body {
    near [zap_case square_links square swap] [expr {0.8 / 0.05}]
} -result 1

test zap-tap-square {tap stripes beside square fingers carry half of each finger they face} -body {
    near [zap_case tap_square tap_square] [expr {0.5 / 0.02}]
} -result 1

test zap-tap-square-swap {the same tap stripes drawn with x and y swapped are found and read the same} -body {
    near [zap_case tap_square tap_square swap] [expr {0.5 / 0.02}]
} -result 1

foreach {layout currents} {
    single single_under two two two_swapped two dr8 dr8_measured neck neck
    stub stub nfet nfet nfet_short nfet_short tap tap loop loop square square
    square_links square
    tap_square tap_square
} {
    test zap-swap-$layout "$layout.txt drawn with x and y swapped reads the same figure" -body {
        expr {[zap_case $layout $currents swap] == [zap_case $layout $currents]}
    } -result 1
}

# Two links in parallel carry about half the finger each. The check judges
# only metal that current must pass, so this case is a listed miss.
test zap-parallel-links {two 0.4 um links in parallel are judged at half the share} -body {
    near [zap_case loop loop] [expr {0.4 / (0.05 / 2)}]
} -result 1

# Hold the built pad to a hand figure: the tap stripes of DUP and DDN are
# drawn as wide as their rings, and the one between two fingers carries one
# largest share on metal1 alone
test zap-pad-hand {the pad reads the ring width of its diode ladders over their largest share} -body {
    puts "  make build/gds/esd_pad.gds"
    exec make -C $root build/gds/esd_pad.gds 2>@1
    set handle [open [file join $root layout esd_pad.tcl]]
    set text [read $handle]
    close $handle
    set widths {}
    foreach cell {esd_pad_dup esd_pad_ddn} {
        if {![regexp "diode_p\[dw\]2n\[wd\]_array -name $cell \[^\n\]*-ring_width (\[0-9.\]+)" $text -> width]} {
            error "no ring width of $cell in layout/esd_pad.tcl"
        }
        lappend widths $width
    }
    set currents [file join $zap_cases pad.currents]
    set handle [open $currents]
    set text [read $handle]
    close $handle
    foreach name {dup ddn} width $widths {
        if {![regexp -line "^share 1kv $name (\[0-9.eE+-\]+)" $text -> share($name)]} {
            error "no share of $name in $currents"
        }
        lappend ratios [expr {$width / $share($name)}]
    }
    set hand [tcl::mathfunc::min {*}$ratios]
    set figure [zap_figure [file join $root build gds esd_pad.gds] $currents]
    puts "  hand: [format %.4f $hand] um/A from ring widths $widths um and shares $share(dup) and $share(ddn) A"
    near $figure $hand
} -result 1

# Fail on missing and garbled inputs
foreach {name pattern} {
    garbled {not a number}
    no_share {gives no share of group down}
    no_level {gives no level}
    wrong_count {counts 2}
    no_pin {no pin labelled VDD}
    unknown_kind {not one of nfet}
    negative {not a positive number}
    empty {gives no level}
} {
    test zap-input-$name "the check fails on $name.currents" -body {
        regexp $pattern [zap_failure [zap_gds single] [file join $zap_cases $name.currents]]
    } -result 1
}

test zap-input-no-gds {the check fails without its layout} -body {
    regexp {cannot read} [zap_failure [file join $zap_scratch none.gds] [file join $zap_cases single_over.currents]]
} -result 1

test zap-input-no-currents {the check fails without its currents file} -body {
    regexp {cannot read} [zap_failure [zap_gds single] [file join $zap_scratch none.currents]]
} -result 1

test zap-usage {the check fails without both inputs} -body {
    list [catch {exec $python $script --gds [zap_gds single]} message] [regexp {usage} $message]
} -result {1 1}

# Exit 1 on a layout that cannot be read and 2 on a wrong command line
proc zap_status {args} {
    global python script
    set code 0
    if {[catch {exec $python $script {*}$args} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} { set code [lindex $status 2] }
    }
    set message [lindex [split $message \n] end]
    puts "  zap_metal.py [lmap word $args {file tail $word}]: exit $code, $message"
    return [list $code $message]
}

test zap-garbled-gds-status {a file that is not a GDS exits 1} -body {
    set gds [file join $zap_scratch not_a_stream.gds]
    set handle [open $gds w]
    puts $handle "not a stream file"
    close $handle
    lassign [zap_status --gds $gds --currents [file join $zap_cases single_over.currents]] code message
    list $code [string match "zap_metal: cannot read *not_a_stream.gds: *" $message]
} -result {1 1}

test zap-missing-gds-status {a missing GDS exits 1} -body {
    lassign [zap_status --gds [file join $zap_scratch none.gds] --currents [file join $zap_cases single_over.currents]] code message
    list $code [string match "zap_metal: cannot read *none.gds: *" $message]
} -result {1 1}

test zap-option-first {an unknown option before the inputs exits 2 with the usage} -body {
    zap_status --verbose --gds [zap_gds single] --currents [file join $zap_cases single_over.currents]
} -result {2 {usage: zap_metal.py --gds GDS --currents FILE}}

test zap-option-last {an unknown option after the inputs exits 2 with the usage} -body {
    zap_status --gds [zap_gds single] --currents [file join $zap_cases single_over.currents] --verbose
} -result {2 {usage: zap_metal.py --gds GDS --currents FILE}}

test zap-option-twice {a layout given twice exits 2 with the usage} -body {
    zap_status --gds [zap_gds tap] --gds [zap_gds single] --currents [file join $zap_cases single_over.currents]
} -result {2 {usage: zap_metal.py --gds GDS --currents FILE}}

cleanupTests
file delete -force $zap_scratch
