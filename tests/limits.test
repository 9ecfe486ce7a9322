# Generators at their parameter limits in Magic DRC

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# Run the limit cases in Magic once and keep each case's error count
puts "  drawing the limit cases in Magic"
set output [exec magic -dnull -noconsole -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
    [file join $root tests cases limits.tcl] < /dev/null 2>@1]
set counts [dict create]
foreach line [split $output \n] {
    if {[regexp {^CASE (\S+): (.*)$} $line -> name result]} { dict set counts $name $result }
    if {[regexp {^RULE } $line]} { puts "  $line" }
}

test limits-complete {Magic drew every case to the end} -body {
    list [string match "*CASES DONE*" $output] [dict size $counts]
} -result {1 12}

foreach name {ring_p_least ring_n_least ring_pt_least ring_nt_least ring_n_wide
              pw2nd_least pd2nw_least pw2nd_most pd2nw_most
              clamp_least clamp_long clamp_most} {
    test limits-$name "$name has no DRC error" -body {
        expr {[dict exists $counts $name] ? [dict get $counts $name] : "not drawn"}
    } -result {0 errors}
}

cleanupTests
