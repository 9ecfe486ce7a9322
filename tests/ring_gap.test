# Least gaps of guard rings, drawn and checked in Magic

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
source [file join $cases ring_gap_sets.tcl]

# Draw every case in one Magic process and keep its lines by case
puts "  drawing [expr {[llength $ring_gap_cases] / 2}] ring gap cases in Magic"
set started [clock milliseconds]
set magic_rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set folder [makeDirectory ring_gap_gds]
set env(RING_GAP_OUT) $folder
catch {exec magic -dnull -noconsole -rcfile $magic_rc [file join $cases ring_gap_draw.tcl] < /dev/null 2>@1} output
unset env(RING_GAP_OUT)
puts [format "  Magic ran for %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
set found [dict create]
set fired [dict create]
foreach line [split $output \n] {
    if {[regexp {^CASE (\w+): (least|given|message|at drc|under drc|under message|at gds|under gds|0.43 gds|0.91 gds|error:) (.*)$} $line -> name key value]} {
        dict set found $name $key $value
    } elseif {[regexp {^RULE (\w+)_(at|under): (.*)$} $line -> name where rule]} {
        dict lappend fired $name,$where $rule
    }
}

# Run KLayout's deck of the kit on the front-end layers of a GDS and give
# the rules it fired, one entry for each marker
set deck [file join $pdk sky130A libs.tech klayout drc sky130A_mr.drc]
proc klayout_rules {gds} {
    global deck
    set report [file rootname $gds].xml
    file delete -force $report
    if {[catch {exec klayout -b -r $deck -rd input=$gds -rd report=$report -rd feol=true -rd beol=false 2>@1} message]} {
        error "klayout stopped on $gds: $message"
    }
    if {[catch {open $report} handle]} { error "klayout wrote no report for $gds" }
    set text [read $handle]
    close $handle
    if {![string match "*<items>*" $text] && ![string match "*<items/>*" $text]} {
        error "klayout report of $gds has no items section"
    }
    return [regexp -all -inline {<category>'([^']+)'</category>} $text]
}

# Report one case, or what stopped it
proc case_value {name key} {
    global found
    if {[dict exists $found $name error:]} { error "case stopped: [dict get $found $name error:]" }
    if {![dict exists $found $name $key]} { error "no '$key' for $name" }
    return [dict get $found $name $key]
}

test ring-gap-complete {Magic drew every case to the end} -body {
    set missing {}
    foreach {name entry} $ring_gap_cases {
        if {![dict exists $found $name at\ drc]} { lappend missing $name }
    }
    list [string match "*CASES DONE*" $output] $missing
} -result {1 {}}

test ring-gap-no-cell {around stops on a cell that was never drawn} -body {
    case_value nocell message
} -result {around: no cell named 'no_such_cell' has been drawn}

foreach {name entry} $ring_gap_cases {
    set least [format %.3f [dict get $entry least]]
    set under [format %.3f [expr {$least - 0.005}]]
    set ring [dict get $entry ring]
    if {[dict exists $found $name least]} {
        puts "  $name: around takes [dict get $found $name least] um, [dict get $entry cell] in ring $ring"
    }

    test ring-gap-$name-least "around takes $least um for $name" -body {
        case_value $name least
    } -result $least

    test ring-gap-$name-given "around gives the same box for $least um given" -body {
        case_value $name given
    } -result 1

    test ring-gap-$name-clean "$name at $least um has no DRC error" -body {
        set count [case_value $name at\ drc]
        if {$count != 0} { return "$count errors: [dict get $fired $name,at]" }
        set count
    } -result 0

    # A least gap of 0 has nothing under it to draw
    if {[dict get $entry least] == 0} {
        test ring-gap-$name-under "around refuses a gap under 0 for $name" -body {
            case_value $name under\ message
        } -match glob -result "around: gap must be a length in um from 0 to 5000*, got '-0.005'"
        continue
    }

    set rule [dict get $entry rule]
    if {$rule eq "hvi.2a"} {
        test ring-gap-$name-klayout-clean "$name at $least um passes KLayout's deck" -body {
            puts "  running KLayout's deck on $name at $least and $under um"
            lmap {whole rule} [klayout_rules [case_value $name at\ gds]] { set rule }
        } -result {}

        test ring-gap-$name-under "$name at $under um breaks $rule in KLayout's deck" -body {
            set rules [lmap {whole rule} [klayout_rules [case_value $name under\ gds]] { set rule }]
            list [expr {[llength $rules] > 0}] [lsort -unique $rules]
        } -result [list 1 $rule]
    } else {
        test ring-gap-$name-under "$name at $under um breaks $rule" -body {
            set count [case_value $name under\ drc]
            set rules [expr {[dict exists $fired $name,under] ? [dict get $fired $name,under] : {}}]
            list [expr {$count > 0}] [llength [lsearch -all -glob $rules "*($rule\[ )\]*"]]
        } -result {1 1}
    }

    test ring-gap-$name-refused "around refuses $under um for $name, naming $least um and $rule" -body {
        case_value $name under\ message
    } -match glob -result "around: gap must be at least [string trimright [string trimright $least 0] .] um for a *, set by $rule, *, got '$under'"
}

# Show why a thick ring keeps its hvi 0.7 um clear rather than taking the
# least gap that passes, because a larger one may still fail
test ring-gap-hvi-window {a pfet array in a thick p+ ring passes KLayout's deck at 0.43 um and fails it at 0.91 um} -body {
    lmap gap {0.43 0.91} {
        lsort -unique [lmap {whole rule} [klayout_rules [case_value window "$gap gds"]] { set rule }]
    }
} -result {{} hvi.2a}

cleanupTests
