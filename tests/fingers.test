# Finger-current spread of the rail clamp

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set script [file join $root benches fingers.tcl]
set finger_cases [file join $root tests cases fingers]
source $script

set three_sources {v.xdut.vfinger_x1#branch v.xdut.vfinger_x2#branch v.xdut.vfinger_x3#branch}

proc case_text {name} {
    global finger_cases
    set handle [open [file join $finger_cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Rewrite a netlist case and return the fingers found
proc case_fingers {name} {
    lassign [fingers::rewrite [case_text $name]] text found
    puts "  $name: [llength $found] fingers"
    return $found
}

# Read a currents case at its peak
proc case_peak {name} {
    global finger_cases three_sources
    fingers::at_peak [fingers::read_currents [file join $finger_cases $name]] $three_sources vvss#branch 60e-9
}

# Take the spread and share of a currents case, in percent
proc case_figures {name} {
    set peak [case_peak $name]
    set result [fingers::spread [dict get $peak currents]]
    puts [format "  %s: spread %.4f%%, share %.4f%% at %.3g s" $name [dict get $result spread] [dict get $result share] [dict get $peak time]]
    format "%.4f %.4f" [dict get $result spread] [dict get $result share]
}

# Run the script as signoff does and return its exit code and output
proc run_fingers {netlist header} {
    global script
    set folder [makeDirectory fingers_run]
    try {
        set code [catch {exec env SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header SIGNOFF_DIR=$folder \
            [info nameofexecutable] $script} output options]
    } finally {
        removeDirectory fingers_run
    }
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $status $output]
}

# Find the fingers, with a continued line and swapped drain and source
test fingers-find-three {three fingers in netlist order, trigger transistors and diodes left out} -body {
    case_fingers three.spice
} -result {{X1 vfinger_x1} {X2 vfinger_x2} {X3 vfinger_x3}}

test fingers-rewrite-moved {each finger's VSS-side terminal moves behind its own 0 V source} -body {
    lassign [fingers::rewrite [case_text three.spice]] text found
    lsearch -all -inline -regexp [split $text \n] {^(X[123]|vfinger_)}
} -result [list \
    {X1 VDD__label0xt1 xclamp_gate fingers_x1 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8175 pd=23.91 as=4.8175 ps=23.91 w=23.5 l=1} \
    {vfinger_x1 fingers_x1 VSS__label1xt1 0} \
    {X2 fingers_x2 xclamp_gate__a_202_3122t1 VDD__label0xt2 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8175 pd=23.91 as=9.635 ps=47.82 w=23.5 l=1} \
    {vfinger_x2 fingers_x2 VSS__label1xt1 0} \
    {X3 VDD__label0xt3 xclamp_gate__a_202_3122t2 fingers_x3 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8175 pd=23.91 as=4.8175 ps=23.91 w=23.5 l=1} \
    {vfinger_x3 fingers_x3 VSS__label1xt2 0}]

test fingers-rewrite-others {every other line is kept as it was} -body {
    set original [split [string trimright [case_text three.spice] \n] \n]
    lassign [fingers::rewrite [join $original \n]] text found
    set kept [lsearch -all -inline -not -regexp [split $text \n] {^(X[123]|vfinger_)}]
    set before [lsearch -all -inline -not -regexp $original {^(X[123] |[+])}]
    expr {$kept eq $before}
} -result 1

# Fail on netlists that give no fingers or no source terminal
test fingers-empty {an empty netlist fails} -body {
    case_fingers empty.spice
} -returnCodes error -match glob -result {*no clamp finger*}

test fingers-no-finger {a netlist with the trigger's transistors only fails} -body {
    case_fingers no_finger.spice
} -returnCodes error -match glob -result {*no clamp finger*}

test fingers-garbled {a finger whose parameters are cut off fails} -body {
    case_fingers garbled.spice
} -returnCodes error -match glob -result {*cannot read line 4:*}

test fingers-garbled-width {a clamp-model width that is not a number fails} -body {
    case_fingers garbled_width.spice
} -returnCodes error -match glob -result {*cannot read w of X1 at line 3*}

test fingers-garbled-start {a line that starts with no element name fails} -body {
    case_fingers garbled_start.spice
} -returnCodes error -match glob -result {*cannot read line 4: === 0.1 VSS}

test fingers-continuation-first {a continuation with no line before it fails} -body {
    fingers::rewrite "+ w=23.5 l=1\n"
} -returnCodes error -match glob -result {*line 1 continues no line*}

test fingers-no-vss {a finger with no drain or source on VSS fails} -body {
    case_fingers no_vss.spice
} -returnCodes error -match glob -result {*finger X2 at line 4 has no drain or source on a VSS net*}

test fingers-both-vss {a finger with drain and source on VSS fails} -body {
    case_fingers both_vss.spice
} -returnCodes error -match glob -result {*finger X2 at line 4 has both drain and source on VSS nets*}

test fingers-outside {a finger outside .subckt esd_pad fails} -body {
    case_fingers outside.spice
} -returnCodes error -match glob -result {*finger X1 at line 2 is outside .subckt esd_pad*}

test fingers-three-terminals {a finger with three terminals fails} -body {
    case_fingers three_terminals.spice
} -returnCodes error -match glob -result {*finger X1 at line 3 has 3 terminals, not 4*}

# Find diode fingers by model and size, on the terminal facing the group's net
set dup_pad [dict create name dup model sky130_fd_pr__diode_pd2nw_05v5 kind diode width 0.85 length 30 net PAD]
set dup_vdd [dict replace $dup_pad net VDD]
set ddn_pad [dict create name ddn model sky130_fd_pr__diode_pw2nd_05v5 kind diode width 0.85 length 30 net PAD]

# Rewrite a netlist case for some groups and return the fingers found
proc case_groups {name groups} {
    lassign [fingers::rewrite_groups [case_text $name] $groups] text found
    dict for {group list} $found { puts "  $name: [llength $list] $group fingers" }
    return $found
}

# Keep the lines of a rewritten case that name some instances or their sources
proc case_lines {name groups pattern} {
    lassign [fingers::rewrite_groups [case_text $name] $groups] text found
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test fingers-diode-three {three DUP fingers in netlist order, DUP2 and DDN left out} -body {
    case_groups diode_three.spice [list $dup_pad]
} -result {dup {{X1 vfinger_x1} {X2 vfinger_x2} {X4 vfinger_x4}}}

test fingers-diode-anode {each DUP finger's anode on PAD moves behind its own 0 V source} -body {
    case_lines diode_three.spice [list $dup_pad] {^(X[1-5] |vfinger_)}
} -result [list \
    {X1 fingers_x1 VDD__label0xt1 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25.5} \
    {vfinger_x1 fingers_x1 PAD__label3xt1 0} \
    {X2 fingers_x2 VDD__label0xt2 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25.5} \
    {vfinger_x2 fingers_x2 PAD__label3xt2 0} \
    {X3 CORE__label2xt1 VDD__label0xt3 sky130_fd_pr__diode_pd2nw_05v5 perim=29 area=7} \
    {X4 fingers_x4 VDD__label0xt2 sky130_fd_pr__diode_pd2nw_05v5 area=25.5 perim=61.7} \
    {vfinger_x4 fingers_x4 PAD__label3xt3 0} \
    {X5 VSS__label1xt1 PAD__label3xt4 sky130_fd_pr__diode_pw2nd_05v5 perim=61.7 area=25.5}]

test fingers-diode-cathode {a DDN finger's cathode on PAD and DUP's cathodes on VDD move} -body {
    case_lines diode_three.spice [list $dup_vdd $ddn_pad] {^(X[45] |vfinger_x[45])}
} -result [list \
    {X4 PAD__label3xt3 fingers_x4 sky130_fd_pr__diode_pd2nw_05v5 area=25.5 perim=61.7} \
    {vfinger_x4 fingers_x4 VDD__label0xt2 0} \
    {X5 VSS__label1xt1 fingers_x5 sky130_fd_pr__diode_pw2nd_05v5 perim=61.7 area=25.5} \
    {vfinger_x5 fingers_x5 PAD__label3xt4 0}]

test fingers-diode-others {every line but the fingers' is kept as it was} -body {
    set original [split [string trimright [case_text diode_three.spice] \n] \n]
    lassign [fingers::rewrite_groups [join $original \n] [list $dup_pad $ddn_pad]] text found
    set kept [lsearch -all -inline -not -regexp [split $text \n] {^(X[1245] |vfinger_)}]
    set before [lsearch -all -inline -not -regexp $original {^(X[1245] |[+])}]
    expr {$kept eq $before}
} -result 1

test fingers-diode-wrong-size {a DUP-model diode of 0.85 um by 29 um is no finger} -body {
    case_groups diode_wrong_size.spice [list $dup_pad]
} -returnCodes error -result {fingers: no dup finger (sky130_fd_pr__diode_pd2nw_05v5, 0.85 um by 30 um) in the netlist}

test fingers-diode-garbled-area {a DUP-model area that is not a number fails} -body {
    case_groups diode_garbled_area.spice [list $dup_pad]
} -returnCodes error -match glob -result {*cannot read area of X2 at line 4: *area=25,5}

test fingers-diode-no-pad {a DUP finger with no terminal on PAD fails} -body {
    case_groups diode_no_pad.spice [list $dup_pad]
} -returnCodes error -match glob -result {*finger X2 at line 4 has no anode or cathode on a PAD net*}

test fingers-diode-both-pad {a DUP finger with both terminals on PAD fails} -body {
    case_groups diode_both_pad.spice [list $dup_pad]
} -returnCodes error -match glob -result {*finger X1 at line 3 has both anode and cathode on PAD nets*}

test fingers-diode-three-terminals {a DUP finger with three terminals fails} -body {
    case_groups diode_three_terminals.spice [list $dup_pad]
} -returnCodes error -match glob -result {*finger X1 at line 3 has 3 terminals, not 2}

test fingers-groups-all {the clamp, DUP and DDN fingers of one netlist} -body {
    case_groups three.spice [list [fingers::clamp] $dup_pad $ddn_pad]
} -result {clamp {{X1 vfinger_x1} {X2 vfinger_x2} {X3 vfinger_x3}} dup {{X7 vfinger_x7}} ddn {{X6 vfinger_x6}}}

test fingers-groups-missing {a group with no finger fails though another has fingers} -body {
    case_groups diode_three.spice [list $dup_pad [fingers::clamp]]
} -returnCodes error -match glob -result {*no clamp finger (sky130_fd_pr__nfet_g5v0d10v5, w=23.5 l=1) in the netlist}

test fingers-groups-none {no group to find fails} -body {
    case_groups three.spice {}
} -returnCodes error -match glob -result {*no finger group to find}

# Take the spread at the peak of the total, with the largest finger first and last
test fingers-spread-largest-first {X1 the largest at the peak} -body {
    case_figures three_largest_first.txt
} -result {50.0000 41.6667}

test fingers-spread-largest-last {X3 the largest at the peak} -body {
    case_figures three_largest_last.txt
} -result {50.0000 41.6667}

test fingers-peak-total {the peak is that of the total, not of one finger} -body {
    set peak [case_peak three_largest_first.txt]
    list [dict get $peak time] [dict get $peak vss] [dict get $peak currents]
} -result {2.0000000000e-08 0.6 {0.25 0.2 0.15}}

test fingers-spread-zero {fingers that carry no current fail} -body {
    fingers::spread {0.0 0.0 0.0}
} -returnCodes error -match glob -result {*not a positive current*}

# Hold the finger sum to the VSS current within 1%
test fingers-sum-inside {fingers 0.98% above VSS pass} -body {
    set peak [case_peak three_sum_inside.txt]
    format %.5f [fingers::check_sum [dict get $peak currents] [dict get $peak vss]]
} -result 0.00983

test fingers-sum-past {fingers 1.02% above VSS fail} -body {
    set peak [case_peak three_sum_past.txt]
    fingers::check_sum [dict get $peak currents] [dict get $peak vss]
} -returnCodes error -match glob -result {*0.6061 A and VSS 0.6 A, 1.017% apart, more than 1%}

test fingers-sum-below-inside {fingers 0.99% below VSS pass} -body {
    format %.4f [fingers::check_sum {0.5 0.4901} 1.0]
} -result -0.0099

test fingers-sum-below-past {fingers 1.01% below VSS fail} -body {
    fingers::check_sum {0.5 0.4899} 1.0
} -returnCodes error -match glob -result {*-1.010% apart*}

test fingers-sum-no-vss {no current into VSS fails} -body {
    fingers::check_sum {0.5 0.5} 0.0
} -returnCodes error -match glob -result {*not positive*}

# Fail on currents that give no peak
test fingers-short {a run that ends at 59 ns fails} -body {
    case_peak three_short.txt
} -returnCodes error -match glob -result {*ends at 5.9000000000e-08 s, before 6e-08 s}

test fingers-rising {a total that still rises at the end fails} -body {
    case_peak three_rising.txt
} -returnCodes error -match glob -result {*still rises at the end of the run*}

test fingers-zero {fingers that carry no current at any time fail} -body {
    case_peak three_zero.txt
} -returnCodes error -match glob -result {*the clamp carries no current}

test fingers-garbled-currents {a nan in the currents fails} -body {
    case_peak three_garbled.txt
} -returnCodes error -match glob -result {*line 5 of *three_garbled.txt' holds 'nan', not a number}

test fingers-missing-column {a finger with no column fails} -body {
    case_peak three_missing_column.txt
} -returnCodes error -match glob -result {*no column v.xdut.vfinger_x3#branch*}

test fingers-no-header {currents without column names fail} -body {
    case_peak three_no_header.txt
} -returnCodes error -match glob -result {*three_no_header.txt' has no header of vector names starting with time}

test fingers-columns {a row with too few columns fails} -body {
    case_peak three_columns.txt
} -returnCodes error -match glob -result {*line 4 of * has 4 columns, not 5}

test fingers-backwards {time that runs backwards fails} -body {
    case_peak three_backwards.txt
} -returnCodes error -match glob -result {*time does not rise at line 6*}

test fingers-missing-file {a missing currents file fails} -body {
    case_peak no_such.txt
} -returnCodes error -match glob -result {*cannot read*no_such.txt'}

# Print the worse rise, in either order, with its share
set narrow_peak [dict create time 2e-8 total 0.6 vss 0.6 currents {0.21 0.2 0.19}]
set wide_peak [dict create time 2e-8 total 0.6 vss 0.6 currents {0.15 0.2 0.25}]
set finger_names {{X1 vfinger_x1} {X2 vfinger_x2} {X3 vfinger_x3}}

# Keep the name = number lines of a report
proc finger_figures {report} {
    set figures {}
    foreach line [split $report \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { lappend figures $name $value }
    }
    return $figures
}

test fingers-report-worse-10ns {the 10 ns rise is the worse} -body {
    finger_figures [fingers::report [list 2 $narrow_peak 10 $wide_peak] $finger_names]
} -result {spread_2ns_pct 10.0000 spread_10ns_pct 50.0000 spread_pct 50.0000 share_max_pct 41.6667}

test fingers-report-worse-2ns {the 2 ns rise is the worse} -body {
    finger_figures [fingers::report [list 2 $wide_peak 10 $narrow_peak] $finger_names]
} -result {spread_2ns_pct 50.0000 spread_10ns_pct 10.0000 spread_pct 50.0000 share_max_pct 41.6667}

test fingers-report-sum {a sum off by 2% at one rise fails and names the rise} -body {
    fingers::report [list 2 $narrow_peak 10 [dict replace $wide_peak vss 0.612]] $finger_names
} -returnCodes error -match glob -result {*more than 1% at the 10 ns rise}

test fingers-report-count {fewer currents than fingers fail} -body {
    fingers::report [list 2 $narrow_peak 10 [dict replace $wide_peak currents {0.3 0.3}]] $finger_names
} -returnCodes error -match glob -result {*2 currents for 3 fingers at the 10 ns rise}

# Fail on a run that ngspice did not finish
test fingers-log-clean {a clean run log passes} -body {
    fingers::check_log [file join $finger_cases log_clean.txt]
} -result {}

test fingers-log-timestep {a run that stopped with "Timestep too small" fails} -body {
    fingers::check_log [file join $finger_cases log_timestep.txt]
} -returnCodes error -match glob -result {*Timestep too small*}

test fingers-log-error {a run log with an error fails} -body {
    fingers::check_log [file join $finger_cases log_error.txt]
} -returnCodes error -match glob -result {*ngspice: Error: unknown subckt*}

test fingers-log-missing {a missing run log fails} -body {
    fingers::check_log [file join $finger_cases no_such.log]
} -returnCodes error -match glob -result {*cannot read*}

# Run as signoff does, and stop on bad input
test fingers-script-usage {the script exits 2 without SIGNOFF_DIR} -body {
    set code [catch {exec env -u SIGNOFF_DIR SIGNOFF_NETLIST=x SIGNOFF_HEADER=y [info nameofexecutable] $script} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "usage:*" $message]
} -result {2 1}

test fingers-script-empty {the script exits 1 on an empty netlist} -body {
    lassign [run_fingers [file join $finger_cases empty.spice] [file join $finger_cases three.spice]] code output
    list $code [string match "*no clamp finger*" $output]
} -result {1 1}

test fingers-script-no-header {the script exits 1 on a missing header} -body {
    lassign [run_fingers [file join $finger_cases three.spice] [file join $finger_cases no_such.spice]] code output
    list $code [string match "*cannot read the header*" $output]
} -result {1 1}

test fingers-script-no-models {the script exits 1 when ngspice cannot run the deck} -body {
    set header [makeFile "* no models\n.temp 27\n" no_models.spice]
    try {
        lassign [run_fingers [file join $finger_cases three.spice] $header] code output
    } finally {
        removeFile no_models.spice
    }
    puts "  [lindex [split $output \n] end]"
    list $code [string match "*ngspice: Error: unknown subckt*" $output]
} -result {1 1}

# Zap the extracted pad at tt, extracting it first if there is no netlist or
# the layout is newer than it
set pad_netlist [file join $root build extracted esd_pad.spice]
set pad_layout [file join $root build gds esd_pad.gds]
test fingers-pad-tt {the extracted pad's 128 fingers at tt, sums within 1%} -body {
    if {![file exists $pad_netlist] || ([file exists $pad_layout] && [file mtime $pad_layout] > [file mtime $pad_netlist])} {
        puts "  running signoff extract signoff/esd_pad.toml esd_pad"
        set here [pwd]
        cd $root
        try {
            exec signoff extract signoff/esd_pad.toml esd_pad 2>@1
        } on error message {
            error "fingers: signoff extract signoff/esd_pad.toml esd_pad failed: $message"
        } finally {
            cd $here
        }
        if {![file exists $pad_netlist]} { error "fingers: signoff extract wrote no $pad_netlist" }
    }
    set folder [makeDirectory fingers_pad]
    try {
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
        close $handle
        set header [file join $folder header.spice]
        set handle [open $header w]
        puts $handle "* tt\n.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=3.3"
        close $handle
        puts "  zapping the extracted pad at tt, about 25 s"
        set output [exec env SPICE_USERINIT_DIR=$folder SIGNOFF_NETLIST=$pad_netlist SIGNOFF_HEADER=$header \
            SIGNOFF_DIR=$folder [info nameofexecutable] $script]
    } finally {
        removeDirectory fingers_pad
    }
    puts [join [lmap line [split $output \n] {string cat "  " $line}] \n]
    set figures [finger_figures $output]
    list [lsort [dict keys $figures]] [regexp {128 clamp fingers found} $output] \
        [expr {[dict get $figures spread_pct] == max([dict get $figures spread_2ns_pct], [dict get $figures spread_10ns_pct])}] \
        [expr {[dict get $figures share_max_pct] > 100.0 / 128}]
} -result {{share_max_pct spread_10ns_pct spread_2ns_pct spread_pct} 1 1 1}

cleanupTests
