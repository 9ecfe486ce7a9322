# Zap currents of the pad's fingers

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches zap_metal.tcl]
set bench_cases [file join $root tests cases zap_bench]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
source $script

# Clamp fingers X1 to X3, DUP fingers X4 and X5, DDN fingers X6 and X7
set case_sources [dict create \
    clamp {v.xdut.vfinger_x1#branch v.xdut.vfinger_x2#branch v.xdut.vfinger_x3#branch} \
    dup {v.xdut.vfinger_x4#branch v.xdut.vfinger_x5#branch} \
    ddn {v.xdut.vfinger_x6#branch v.xdut.vfinger_x7#branch}]
set case_counts {clamp 3 dup 2 ddn 2}

# Measure a currents case of one zap
proc case_measure {name zap} {
    global bench_cases case_sources
    set result [zap_metal::measure [fingers::read_currents [file join $bench_cases $name]] $zap $case_sources]
    puts "  $name: [string range [zap_metal::report [dict create zap $zap level 1kv rise 2] $result] 2 end]"
    return $result
}

# Give each carrying group's share as group, amps, finger and time in ns
proc case_shares {name zap} {
    set shares {}
    dict for {group share} [dict get [case_measure $name $zap] shares] {
        lassign $share amps time vector
        regexp {vfinger_(x[0-9]+)} $vector -> finger
        lappend shares $group [format %.4g $amps] $finger [format %g [expr {$time * 1e9}]]
    }
    return $shares
}

# Give each carrying group's sum and reference at the zap peak
proc case_sums {name zap} {
    set sums {}
    foreach sum [dict get [case_measure $name $zap] sums] {
        lassign $sum group total expected label miss
        lappend sums $group [format %.5g $total] [format %.5g $expected] [format %.4f [expr {round($miss * 1e6) / 1e4}]]
    }
    return $sums
}

# Pick the largest finger of every group, in either order and at any time
test zap-share-largest-first {X1 and X4 the largest in PS} -body {
    case_shares ps_largest_first.txt ps
} -result {clamp 0.3 x1 4 ddn 0 x6 0 dup 0.36 x4 4}

test zap-share-largest-last {X3 and X5 the largest in PS} -body {
    case_shares ps_largest_last.txt ps
} -result {clamp 0.3 x3 4 ddn 0 x6 0 dup 0.36 x5 4}

test zap-share-nd {ND gives the clamp's and DDN's shares, and DUP's idle current} -body {
    case_shares nd.txt nd
} -result {clamp 0.31 x1 4 ddn 0.37 x6 4 dup 0 x4 0}

test zap-share-late {the largest finger currents come after the zap peak} -body {
    case_shares ps_late.txt ps
} -result {clamp 0.35 x1 20 ddn 0 x6 0 dup 0.4 x5 20}

test zap-share-breakdown {DDN's breakdown current in PS gives it a share there} -body {
    case_shares ps_bypass.txt ps
} -result {clamp 0.4 x1 4 ddn 0.09 x6 4 dup 0.6 x4 4}

test zap-peak-time {the sums are taken at the zap peak, not at a finger's} -body {
    set result [case_measure ps_late.txt ps]
    list [format %g [dict get $result time]] [dict get $result zap]
} -result {4e-09 0.68}

# Hold each group's sum to its reference within 1%, both ways
test zap-sum-exact {PS sums of the clamp against VSS and DUP against the zap} -body {
    case_sums ps_largest_first.txt ps
} -result {clamp 0.68 0.68 0.0000 dup 0.68 0.68 0.0000}

test zap-sum-above-inside {a clamp 0.99% above VSS passes} -body {
    case_sums ps_sum_above_inside.txt ps
} -result {clamp 1.0099 1 0.9900 dup 1 1 0.0000}

test zap-sum-above-past {a clamp 1.01% above VSS fails} -body {
    case_sums ps_sum_above_past.txt ps
} -returnCodes error -result {zap_metal: clamp: the fingers carry 1.0101 A and VSS less ddn 1 A, 1.010% apart, more than 1%}

test zap-sum-below-inside {a clamp 0.99% below VSS passes} -body {
    case_sums ps_sum_below_inside.txt ps
} -result {clamp 0.9901 1 -0.9900 dup 1 1 0.0000}

test zap-sum-below-past {a clamp 1.01% below VSS fails} -body {
    case_sums ps_sum_below_past.txt ps
} -returnCodes error -match glob -result {*clamp: the fingers carry 0.9899 A and VSS less ddn 1 A, -1.010% apart*}

test zap-sum-nd-above-inside {DDN 0.99% above the ND zap passes} -body {
    case_sums nd_sum_above_inside.txt nd
} -result {clamp 1 1 0.0000 ddn 1.0099 1 0.9900}

test zap-sum-nd-above-past {DDN 1.01% above the ND zap fails} -body {
    case_sums nd_sum_above_past.txt nd
} -returnCodes error -match glob -result {*ddn: the fingers carry 1.0101 A and zap less dup 1 A, 1.010% apart*}

test zap-sum-nd-below-inside {DDN 0.99% below the ND zap passes} -body {
    case_sums nd_sum_below_inside.txt nd
} -result {clamp 1 1 0.0000 ddn 0.9901 1 -0.9900}

test zap-sum-nd-below-past {DDN 1.01% below the ND zap fails} -body {
    case_sums nd_sum_below_past.txt nd
} -returnCodes error -match glob -result {*ddn: the fingers carry 0.9899 A and zap less dup 1 A, -1.010% apart*}

test zap-sum-bypass {DDN's breakdown current in PS comes off both references} -body {
    case_sums ps_bypass.txt ps
} -result {clamp 1.18 1.18 0.0000 dup 1.18 1.18 0.0000}

# Fail on currents that give no peak or cannot be read
test zap-input-empty {an empty currents file fails} -body {
    case_measure empty.txt ps
} -returnCodes error -match glob -result {*empty.txt' has no header of vector names starting with time}

test zap-input-garbled {a nan in the currents fails} -body {
    case_measure garbled.txt ps
} -returnCodes error -match glob -result {*line 3 of *garbled.txt' holds '-nan', not a number}

test zap-input-missing {a missing currents file fails} -body {
    case_measure no_such.txt ps
} -returnCodes error -match glob -result {*cannot read*no_such.txt'}

test zap-input-column {a finger with no column fails} -body {
    zap_metal::measure [fingers::read_currents [file join $bench_cases nd.txt]] nd \
        [dict replace $case_sources ddn {v.xdut.vfinger_x6#branch v.xdut.vfinger_x8#branch}]
} -returnCodes error -result {zap_metal: no column v.xdut.vfinger_x8#branch in the currents}

test zap-input-short {a run that ends at 59 ns fails} -body {
    case_measure short.txt ps
} -returnCodes error -result {zap_metal: the run ends at 5.9000000000e-08 s, before 6e-08 s}

test zap-input-rising {a zap current that still rises at the end fails} -body {
    case_measure rising.txt ps
} -returnCodes error -match glob -result {*the zap current still rises at the end of the run*}

test zap-input-zero {a zap that carries no current fails} -body {
    case_measure zero.txt ps
} -returnCodes error -result {zap_metal: the zap carries no current}

# Write the currents file, taking each level and share from the larger run
set case_paths {path PAD pin dup
path VDD dup clamp
path VSS clamp pin
path VDD dup pin
path PAD ddn pin
path VSS pin ddn
path VDD pin clamp
path VSS clamp ddn}

test zap-write-nd-larger {the ND run gives the level and the clamp's share} -body {
    set measured [list \
        [dict create zap ps level 1kv rise 2] [case_measure ps_largest_first.txt ps] \
        [dict create zap nd level 1kv rise 2] [case_measure nd.txt nd]]
    zap_metal::currents_text cells.spice $measured $case_counts
} -result "# Zap currents, written by benches/zap_metal.tcl from cells.spice
level 1kv 0.70000
group clamp nfet 23.5 1 3
group dup pd2nw 0.85 30 2
group ddn pw2nd 0.85 30 2
share 1kv clamp 0.31000
share 1kv dup 0.36000
share 1kv ddn 0.37000
$case_paths"

test zap-write-ps-larger {with the runs swapped, a later PS run gives the clamp's share} -body {
    set measured [list \
        [dict create zap nd level 1kv rise 10] [case_measure nd.txt nd] \
        [dict create zap ps level 1kv rise 2] [case_measure ps_late.txt ps] \
        [dict create zap ps level 2kv rise 2] [case_measure ps_bypass.txt ps] \
        [dict create zap nd level 2kv rise 2] [case_measure nd_sum_above_inside.txt nd]]
    zap_metal::currents_text cells.spice $measured $case_counts
} -result "# Zap currents, written by benches/zap_metal.tcl from cells.spice
level 1kv 0.70000
level 2kv 1.3600
group clamp nfet 23.5 1 3
group dup pd2nw 0.85 30 2
group ddn pw2nd 0.85 30 2
share 1kv clamp 0.35000
share 1kv dup 0.40000
share 1kv ddn 0.37000
share 2kv clamp 0.40000
share 2kv dup 0.60000
share 2kv ddn 0.50990
$case_paths"

test zap-write-no-nd {a level with no ND run gives no DDN share and fails} -body {
    zap_metal::currents_text cells.spice [list [dict create zap ps level 1kv rise 2] \
        [case_measure ps_largest_first.txt ps]] $case_counts
} -returnCodes error -result {zap_metal: no run at 1kv in which ddn carries the zap}

test zap-write-none {no measured run fails} -body {
    zap_metal::currents_text cells.spice {} $case_counts
} -returnCodes error -result {zap_metal: no measured run}

# Run both zaps at both levels and rises in one deck
test zap-deck-runs {eight runs, PS with kv above 0 and ND below} -body {
    set deck [zap_metal::deck $root header.spice netlist.spice {v.xdut.vfinger_x1#branch} [zap_metal::runs]]
    set lines [split $deck \n]
    list [lmap line [lsearch -all -inline $lines {alterparam kv*}] {lindex $line end}] \
        [llength [lsearch -all $lines {tran 1p 60e-9 0 1n}]] \
        [lsearch -inline $lines {set num_threads=*}] [lsearch -inline $lines {.option *}] \
        [lindex [lsearch -inline $lines {wrdata zap_nd_2kv_10ns.txt *}] end]
} -result {{1 1 2 2 -1 -1 -2 -2} 8 {set num_threads=1} {.option vntol=1e-4 abstol=1e-6 itl4=100} v.xdut.vfinger_x1#branch}

# Run the zap-metal check, and fail when it is missing or fails
proc check_root {body} {
    set folder [makeDirectory zap_check_root]
    if {$body ne ""} {
        file mkdir [file join $folder checks]
        set handle [open [file join $folder checks zap_metal.py] w]
        puts $handle $body
        close $handle
    }
    return $folder
}

test zap-check-missing {a missing checks/zap_metal.py fails} -body {
    zap_metal::run_check [check_root ""] currents.txt
} -cleanup {
    removeDirectory zap_check_root
} -returnCodes error -match glob -result {zap_metal: the zap-metal check */checks/zap_metal.py is missing*}

test zap-check-fails {a check that exits 1 fails the bench} -body {
    zap_metal::run_check [check_root "import sys\nprint('zap_metal: judged')\nsys.exit(1)"] currents.txt
} -cleanup {
    removeDirectory zap_check_root
} -returnCodes error -result {zap_metal: checks/zap_metal.py exited 1}

test zap-check-output {a passing check's output is printed} -body {
    zap_metal::run_check [check_root "import sys\nprint('um_per_a_1kv = 12.5', sys.argv\[1:\])"] currents.txt
} -cleanup {
    removeDirectory zap_check_root
} -match glob -output "*um_per_a_1kv = 12.5 \\\['--gds', '*/build/gds/esd_pad.gds', '--currents', 'currents.txt'\\\]\n"

# Run as signoff does, and stop before ngspice on bad input
proc run_copy {body netlist} {
    global root
    set folder [check_root $body]
    file mkdir [file join $folder benches] [file join $folder run]
    foreach name {zap_metal.tcl fingers.tcl wrdata.tcl} {
        file copy [file join $root benches $name] [file join $folder benches $name]
    }
    set code [catch {exec env SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$netlist SIGNOFF_DIR=[file join $folder run] \
        [info nameofexecutable] [file join $folder benches zap_metal.tcl]} output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    puts "  exit $status: [lindex [split $output \n] end]"
    return [list $status $output]
}
set bench_three [file join $root tests cases fingers three.spice]

test zap-script-usage {the script exits 2 without SIGNOFF_DIR} -body {
    set code [catch {exec env -u SIGNOFF_DIR SIGNOFF_NETLIST=x SIGNOFF_HEADER=y [info nameofexecutable] $script} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "usage:*" $message]
} -result {2 1}

test zap-script-no-check {the script exits 1 with no checks/zap_metal.py, before ngspice} -body {
    lassign [run_copy "" $bench_three] code output
    list $code [string match "*zap-metal check */checks/zap_metal.py is missing*" $output] \
        [file exists [file join [temporaryDirectory] zap_check_root run zap_metal.sp]]
} -cleanup {
    removeDirectory zap_check_root
} -result {1 1 0}

test zap-script-no-netlist {the script exits 1 on a missing netlist} -body {
    lassign [run_copy "print(0)" [file join $root tests cases fingers no_such.spice]] code output
    list $code [string match "*cannot read the netlist*" $output]
} -cleanup {
    removeDirectory zap_check_root
} -result {1 1}

test zap-script-no-clamp {the script exits 1 on a netlist with no clamp finger} -body {
    lassign [run_copy "print(0)" [file join $root tests cases fingers diode_three.spice]] code output
    list $code [string match "*no clamp finger*" $output]
} -cleanup {
    removeDirectory zap_check_root
} -result {1 1}

cleanupTests
