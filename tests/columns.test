# Partial contact columns in a built cell

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Draw the cells in Magic
puts "  drawing a p+/n-well array and an nfet array with partial columns in Magic"
set folder [makeDirectory columns_run]
set output [exec env COLUMNS_DIR=$folder magic -dnull -noconsole \
    -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
    [file join $root tests cases columns_draw.tcl] < /dev/null 2>@1]

# Count the rects of one layer in a saved Magic view
proc mag_rects {path layer} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set count 0
    set inside 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}

# Count the cuts in each column of the GDS on diffusion of one implant, away
# from poly, grouped by their left edge. Returns pairs of cuts in a column
# and the number of such columns, then the total.
proc column_cuts {gds implant} {
    global python
    exec $python -c "import collections, klayout.db as db
layout = db.Layout()
layout.read('$gds')
top = layout.top_cells()\[0\]
def region(pair, required=True):
    index = layout.find_layer(*pair)
    if index is None:
        if required:
            raise SystemExit('layer %d/%d missing' % pair)
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))
cuts = region((66, 44)).interacting(region((65, 20))).interacting(region($implant))
cuts = cuts.not_interacting(region((66, 20), False))
cuts.merged_semantics = False
columns = collections.Counter(polygon.bbox().left for polygon in cuts.each())
pairs = sorted(collections.Counter(columns.values()).items())
print(' '.join('%d %d' % pair for pair in pairs), sum(columns.values()))"
}

test columns-drawn {Magic drew and wrote both cells} -body {
    list [regexp {COLUMNS finger_cuts (\d+)} $output -> cuts] $cuts \
        [regexp {COLUMNS drain_cuts (\d+) source_cuts (\d+)} $output -> drains sources] $drains $sources \
        [string match "*COLUMNS DONE*" $output]
} -result {1 14150 1 400 240 1}

test columns-mag-strips {2 fingers x 25 columns of 283 cuts are drawn as 8 strips a column} -body {
    set strips [mag_rects [file join $folder columns_pd2nw.mag] pdiodec]
    puts "  columns_pd2nw: $strips p+ diode contact rects in the Magic view"
    set strips
} -result 400

test columns-gds-cuts {every one of the 50 columns holds exactly 283 cuts in the GDS} -body {
    set counts [column_cuts [file join $folder columns_pd2nw.gds] {(94, 20)}]
    puts "  columns_pd2nw: cuts a column, columns, and cuts in the GDS: $counts"
    set counts
} -result {283 50 14150}

test columns-mos-strips {4 drain columns of 100 cuts and 6 source columns of 40 are drawn as 16 strips a column} -body {
    set strips [mag_rects [file join $folder columns_nfet.mag] mvndiffc]
    puts "  columns_nfet: $strips n+ diffusion contact rects in the Magic view"
    set strips
} -result 160

test columns-mos-gds-cuts {the drain and source columns hold exactly 100 and 40 cuts in the GDS} -body {
    set counts [column_cuts [file join $folder columns_nfet.gds] {(93, 44)}]
    puts "  columns_nfet: cuts a column, columns, and cuts in the GDS: $counts"
    set counts
} -result {40 6 100 4 640}

removeDirectory columns_run
cleanupTests
