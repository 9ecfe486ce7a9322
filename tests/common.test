# Drawing helpers shared by the generators

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
lappend auto_path [file join $root lib]
package require cosyguard

# Split a column into cuts, one strip when every cut fits
test cut-pieces-fewer {six cuts where fourteen fit give six pieces} -body {
    set pieces [cosyguard::cut_pieces 0 4840 170 340 6]
    set gaps {}
    foreach low [lrange $pieces 0 end-1] high [lrange $pieces 1 end] {
        lappend gaps [expr {[lindex $high 0] - [lindex $low 1]}]
    }
    list [llength $pieces] [expr {[tcl::mathfunc::min {*}$gaps] >= 170}] \
        [expr {[lindex $pieces 0 0] >= 0 && [lindex $pieces end 1] <= 4840}]
} -result {6 1 1}

test cut-pieces-one {one cut is centred} -body {
    cosyguard::cut_pieces 0 1000 170 340 1
} -result {{415 585}}

test cut-pieces-all {every cut that fits gives one strip} -body {
    cosyguard::cut_pieces 0 4840 170 340 14
} -result {{0 4840}}

# Summarize a column's pieces: count, cuts at the minimum pitch, least and
# greatest gap, and the room left at each end of the span
proc column_summary {start end pieces} {
    set cuts 0
    set gaps {}
    foreach piece $pieces {
        incr cuts [cosyguard::fit [expr {[lindex $piece 1] - [lindex $piece 0]}] 170 340]
    }
    foreach low [lrange $pieces 0 end-1] high [lrange $pieces 1 end] {
        lappend gaps [expr {[lindex $high 0] - [lindex $low 1]}]
    }
    list [llength $pieces] $cuts [tcl::mathfunc::min {*}$gaps] [tcl::mathfunc::max {*}$gaps] \
        [expr {[lindex $pieces 0 0] - $start}] [expr {$end - [lindex $pieces end 1]}]
}

test cut-pieces-strips {283 cuts where 290 fit give 8 strips with one cut missing between each} -body {
    column_summary 80 98550 [cosyguard::cut_pieces 80 98550 170 340 283]
} -result {8 283 515 515 0 5}

test cut-pieces-bound {145 cuts where 290 fit give 16 strips spread along the span} -body {
    column_summary 80 98550 [cosyguard::cut_pieces 80 98550 170 340 145]
} -result {16 145 3455 3455 30 35}

test cut-pieces-one-missing {289 cuts where 290 fit give two strips} -body {
    column_summary 80 98550 [cosyguard::cut_pieces 80 98550 170 340 289]
} -result {2 289 550 550 0 0}

test cut-pieces-shares {18 cuts where 40 fit give 16 strips, two of them pairs} -body {
    lmap piece [cosyguard::cut_pieces 0 13430 170 340 18] {
        expr {([lindex $piece 1] - [lindex $piece 0] - 170) / 340 + 1}
    }
} -result {1 1 1 1 1 1 1 2 1 1 1 1 1 1 1 2}

# Split a span at a pitch, one strip only at the minimum pitch
test pitch-pieces-minimum {the minimum pitch gives one strip} -body {
    cosyguard::pitch_pieces 0 2000 170 340 340
} -result {{0 2000}}

test pitch-pieces-wider {0.5 um in 1.2 um gives three single cuts 0.5 um apart} -body {
    cosyguard::pitch_pieces 0 1200 170 500 340
} -result {{15 185} {515 685} {1015 1185}}

test pitch-pieces-short {a span shorter than a cut gives none} -body {
    cosyguard::pitch_pieces 0 165 170 500 340
} -result {}

# Count the ring of a one-finger 1 um by 3 um array by hand: the inner box
# is 1.54 um by 3.54 um, each 0.41 um side holds one row 0.12 um in from its
# inner edge, rows run 2.12 um between 0.12 um ends (6 cuts each) and the
# side columns 3.44 um (10 cuts each), so 2 x 6 + 2 x 10 = 32
test ring-cuts-hand {ring contacts of a one-finger 1 um by 3 um array} -body {
    cosyguard::ring_cuts p thin {0 0 1540 3540} 410 340
} -result 32

test ring-cuts-gds {the same ring in the GDS of guard_ring_small} -body {
    set output [exec $python [file join $root checks cuts.py] [file join $root build gds guard_ring_small.gds]]
    regexp {p_cuts = (\d+)} $output -> cuts
    puts "  guard_ring_small: $cuts p+ cuts in the GDS"
    set cuts
} -result 32

# Count the cuts of diode_pd2nw_small, whose columns hold fewer than fit:
# 2 fingers x 3 columns x 6 p+ cuts, its n+ ladder and ring, and the outer
# p+ ring around the n-well, whose inner box lies 0.45 um outside the n+ ring
# (0.18 um of well and a 0.27 um gap) on a 3.49 um by 5.54 um ladder
test cuts-fewer-gds {diode_pd2nw_small in the GDS against its arithmetic} -body {
    set output [exec $python [file join $root checks cuts.py] [file join $root build gds diode_pd2nw_small.gds]]
    regexp {n_cuts = (\d+)} $output -> n
    regexp {p_cuts = (\d+)} $output -> p
    set p_ring [cosyguard::ring_cuts p thin {-860 -860 4350 6400} 410 680]
    set geometry [cosyguard::diode_geometry p [cosyguard::diode_params diode_pd2nw_array \
        {-fingers 2 -width 1 -length 5 -finger_contacts 6 -ring_pitch 0.68}]]
    puts "  diode_pd2nw_small: $n n+ and $p p+ cuts in the GDS"
    list $n [dict get $geometry tap_cuts] [expr {$p - $p_ring}] [dict get $geometry finger_cuts]
} -result {34 34 36 36}

# Parse the gap and the ring of around before any cell is read
test around-gap-garbled {a gap that is no length stops around} -body {
    cosyguard::around core 0.5x -type n
} -returnCodes error -result {around: gap must be a length in um from 0 to 5000 on the 0.005 um grid, got '0.5x'}

test around-gap-off-grid {a gap off the 0.005 um grid stops around} -body {
    cosyguard::around core 0.503 -type n
} -returnCodes error -result {around: gap must be a length in um from 0 to 5000 on the 0.005 um grid, got '0.503'}

test around-gap-negative {a gap under 0 stops around} -body {
    cosyguard::around core -0.005 -type n
} -returnCodes error -result {around: gap must be a length in um from 0 to 5000 on the 0.005 um grid, got '-0.005'}

test around-gap-empty {an empty gap stops around} -body {
    cosyguard::around core {} -type n
} -returnCodes error -result {around: gap must be a length in um from 0 to 5000 on the 0.005 um grid, got ''}

test around-value-missing {a ring parameter without its value stops around} -body {
    cosyguard::around core -type
} -returnCodes error -result {around: parameters must come in -name value pairs after the cell and its gap, got '-type'}

test around-type-missing {around without -type stops} -body {
    cosyguard::around core 0.5
} -returnCodes error -result {around: missing parameter -type (one of p, n)}

test around-type-garbled {around with an unknown -type stops} -body {
    cosyguard::around core 0.5 -type q
} -returnCodes error -result {around: -type must be one of p, n, got 'q'}

test around-oxide-garbled {around with an unknown -oxide stops} -body {
    cosyguard::around core -type n -oxide thik
} -returnCodes error -result {around: -oxide must be one of thin, thick, got 'thik'}

test around-width-garbled {around with a ring width out of range stops} -body {
    cosyguard::around core -type n -width 0.285
} -returnCodes error -result {around: -width must be a length in um from 0.29 to 20 on the 0.005 um grid, got '0.285'}

test around-unknown {around names every ring parameter it takes} -body {
    cosyguard::around core 1 -type n -box {0 0 1 1}
} -returnCodes error -result {around: unknown parameter '-box'; allowed: -type, -oxide, -width, -pitch}

# Work out the least gap from the distances of a cell's classes, in nm
proc least {type oxide width distances} {
    lassign [cosyguard::gap_minimum $type $oxide $width $distances] gap reason
    return [list $gap [lindex [split $reason ,] 0]]
}
set pd2nw {nwell 680 lvnwell 680 ptap 0 diff 0 li 0 metal1 0}

test gap-minimum-pd2nw {a p+/n-well array sets 0.84 um thin and 1.65 um thick} -body {
    list [least n thin 410 $pd2nw] [least n thick 410 $pd2nw] [least p thin 410 $pd2nw] [least p thick 410 $pd2nw]
} -result {{840 nwell.2a} {1650 nwell.8} {270 diff/tap.3} {270 diff/tap.3}}

test gap-minimum-well-depth {an n-well 0.005 um deeper in takes 0.005 um off the gap} -body {
    list [least n thin 410 {lvnwell 680}] [least n thin 410 {lvnwell 685}] [least n thick 410 {lvnwell 685}]
} -result {{840 nwell.2a} {835 nwell.2a} {1645 nwell.8}}

test gap-minimum-ring-width {a thin ring narrower than 0.48 um reaches further in} -body {
    lmap width {290 410 475 480 600} { lindex [least n thin $width {lvnwell 680}] 0 }
} -result {960 840 775 770 770}

test gap-minimum-thick-width {a thick ring reaches 0.33 um in at every width} -body {
    lmap width {290 410 600} { lindex [least n thick $width {lvnwell 680}] 0 }
} -result {1650 1650 1650}

test gap-minimum-greatest {the greater need wins whichever class comes first} -body {
    list [least n thin 410 {lvnwell 680 ptap 0}] [least n thin 410 {ptap 0 lvnwell 680}] \
        [least n thin 410 {lvnwell 1600 ptap 0}] [least n thin 410 {ptap 0 lvnwell 1600}]
} -result {{840 nwell.2a} {840 nwell.2a} {380 diff/tap.11} {380 diff/tap.11}}

test gap-minimum-nearest-tap {a thick n+ ring needs 0.76 um from a p+ tap, a thin one 0.38 um} -body {
    list [least n thick 410 {ptap 0}] [least n thick 410 {ptap 5}] [least n thin 410 {ptap 0}] [least n thin 410 {ptap 5}]
} -result {{760 diff/tap.20} {755 diff/tap.20} {380 diff/tap.11} {375 diff/tap.11}}

test gap-minimum-thick-well {an n-well with thick-oxide devices needs 2 um from any ring well} -body {
    list [least n thin 410 {mvnwell 0}] [least n thick 410 {mvnwell 0}] [least p thin 410 {nwell 0 mvwelldiff 330}]
} -result {{2250 nwell.8} {2330 nwell.8} {430 diff/tap.20}}

test gap-minimum-thick-tap {a thin n+ ring needs 0.825 um of well from a thick-oxide p+ tap} -body {
    list [least n thin 410 {ptap 0 mvptap 0}] [least n thin 410 {ptap 0}]
} -result {{1075 hvi.5} {380 diff/tap.11}}

test gap-minimum-wide-metal {a ring wider than 3 um spaces its metal1 as wide metal} -body {
    list [least p thick 3000 {diff 0 metal1 0}] [least p thick 3005 {diff 0 metal1 0}] [least p thin 410 {diff 0 metal1 0 widem1 0}]
} -result {{270 diff/tap.3} {280 met1.3b} {280 met1.3b}}

test gap-minimum-nothing {a cell with nothing near its edge takes no gap} -body {
    list [least n thick 410 {}] [least p thin 410 {diff 3000}]
} -result {{0 {the cell's bounding box}} {0 {the cell's bounding box}}}

test gap-minimum-reason {the reason names the rule, its spacing and where the class lies} -body {
    lindex [cosyguard::gap_minimum n thin 410 $pd2nw] 1
} -result {nwell.2a, 1.27 um from the ring's n-well, which reaches 0.25 um inside the ring, to the thin-oxide n-well 0.68 um inside the cell's edge}

test gap-minimum-bad-ring {an unknown ring type, oxide or width stops} -body {
    lmap call {{q thin 410} {n thik 410} {n thin 0.41} {n thin 0}} {
        catch {cosyguard::gap_minimum {*}$call {}} message
        set message
    }
} -result {{gap_minimum: no ring of type 'q', oxide 'thin' and width '410' nm} {gap_minimum: no ring of type 'n', oxide 'thik' and width '410' nm} {gap_minimum: no ring of type 'n', oxide 'thin' and width '0.41' nm} {gap_minimum: no ring of type 'n', oxide 'thin' and width '0' nm}}

test gap-minimum-bad-distance {a garbled, negative or unknown distance stops} -body {
    lmap distances {{lvnwell} {lvnwell -5} {lvnwell 0.68} {pwell 100}} {
        catch {cosyguard::gap_minimum n thin 410 $distances} message
        set message
    }
} -result {{gap_minimum: distances must be a dict of class and nm, got 'lvnwell'} {gap_minimum: distance of lvnwell must be a whole number of nm from 0, got '-5'} {gap_minimum: distance of lvnwell must be a whole number of nm from 0, got '0.68'} {gap_minimum: unknown class 'pwell'; known: nwell, lvnwell, mvnwell, ptap, mvptap, ndiff, mvndiff, mvnactive, mvwelldiff, diff, li, metal1, widem1, hvi}}

test gap-minimum-hvi {a thick ring keeps its hvi 0.7 um from the cell's, which may stand outside the cell} -body {
    list [least n thick 410 {hvi -215}] [least p thick 410 {hvi -215}] [least p thick 410 {hvi 0}] \
        [least p thin 410 {hvi -215}] [least n thin 410 {hvi -215}] [least p thick 410 {hvi 2085}]
} -result {{1245 hvi.2a} {1130 hvi.2a} {915 hvi.2a} {0 {the cell's bounding box}} {0 {the cell's bounding box}} {0 {the cell's bounding box}}}

test gap-minimum-hvi-ring-width {a thick p+ ring narrower than 0.47 um reaches further in with its hvi} -body {
    lmap width {290 410 465 470 600} { lindex [least p thick $width {hvi 0}] 0 }
} -result {975 915 890 885 885}

test gap-minimum-hvi-greatest {the hvi spacing wins over a tap rule in either order} -body {
    list [least p thick 410 {diff 0 hvi -215}] [least p thick 410 {hvi -215 diff 0}] \
        [least n thick 410 {ptap 0 hvi 0}] [least n thick 410 {hvi 0 ptap 0}]
} -result {{1130 hvi.2a} {1130 hvi.2a} {1030 hvi.2a} {1030 hvi.2a}}

test gap-minimum-hvi-reason {the reason says how far the cell's hvi stands out} -body {
    lindex [cosyguard::gap_minimum p thick 410 {hvi -215}] 1
} -result {hvi.2a, 0.7 um from the ring's hvi, which reaches 0.215 um inside the ring, to the hvi of the thick-oxide devices 0.215 um outside the cell's edge}

test gap-minimum-hvi-garbled {an hvi distance that is not a whole number stops} -body {
    catch {cosyguard::gap_minimum p thick 410 {hvi -0.2}} message
    set message
} -result {gap_minimum: distance of hvi must be a whole number of nm, got '-0.2'}

# Redraw a cell smaller under the same name and ring it
proc redraw {} {
    global root pdk
    set folder [makeDirectory redraw_run]
    set output [exec env REDRAW_DIR=$folder magic -dnull -noconsole \
        -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
        [file join $root tests cases redraw.tcl] < /dev/null 2>@1]
    if {![string match "*REDRAW DONE*" $output]} { error "redraw did not finish: $output" }
    return [list $folder $output]
}

proc texts {gds} {
    global python
    exec $python -c "import klayout.db as db
layout = db.Layout()
layout.read('$gds')
top = layout.top_cells()\[0\]
names = sorted(shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each(db.Shapes.STexts))
print(' '.join(names))"
}

puts "  redrawing cells in Magic"
lassign [redraw] folder output

test redraw-box {a cell redrawn smaller has the box of a fresh one} -body {
    regexp -line {^BOX redrawn (.*)$} $output -> redrawn
    regexp -line {^BOX fresh (.*)$} $output -> fresh
    string equal [string trim $redrawn] [string trim $fresh]
} -result 1

test redraw-labels {a ring around a redrawn cell repeats each port once} -body {
    list [texts [file join $folder redrawn_ring.gds]] [texts [file join $folder fresh_ring.gds]]
} -result {{A C WELL} {A C WELL}}

removeDirectory redraw_run
cleanupTests
