#!/usr/bin/env tclsh
# Finger currents of the pad's zap paths

source [file join [file dirname [file normalize [info script]]] fingers.tcl]

namespace eval zap_metal {
    variable stop 60e-9
    variable rises {2 10}
    variable levels {1 2}
    variable zaps {ps 1 nd -1}

    # Give each group its kind in the currents file. Each 0 V source sits
    # where the zap current leaves the finger. DUP's sits on its cathode, at
    # VDD, because the model puts its series resistance of a few 1e-11 Ohm
    # at the anode, and a source there left its branch current unresolved
    # at abstol, so that the PS run stopped with "Timestep too small" at
    # 21 ps. A diode's two terminals carry the same current.
    variable groups [list \
        [dict merge [fingers::clamp] {label nfet}] \
        {name dup model sky130_fd_pr__diode_pd2nw_05v5 kind diode width 0.85 length 30 net VDD label pd2nw} \
        {name ddn model sky130_fd_pr__diode_pw2nd_05v5 kind diode width 0.85 length 30 net PAD label pw2nd}]

    # Name the groups that carry each zap and the current each must match
    variable carriers {ps {clamp vss dup zap} nd {clamp zap ddn zap}}

    # Take the idle diode array's current off every reference. At 2 kV at
    # ss, DDN breaks down in PS and took 13% of the zap from PAD to VSS past
    # both DUP and the clamp.
    variable idle {ps ddn nd dup}

    # Hold each carrying group's finger sum at the zap peak to its reference
    # within 1%. On the extracted pad at the five corners, 1 kV and 2 kV and
    # both rises, the sums fell short by up to 0.39% for the clamp and 0.69%
    # for the diode arrays, most of that the part RSER takes to CORE, while
    # a diode array short of one finger would miss by 10%.
    variable sum_limit 0.01

    # Name the paths through each net: PS, PD, NS and ND
    variable paths {
        {PAD pin dup}
        {VDD dup clamp}
        {VSS clamp pin}
        {VDD dup pin}
        {PAD ddn pin}
        {VSS pin ddn}
        {VDD pin clamp}
        {VSS clamp ddn}
    }
}

# List the runs as dicts of zap, level, rise, kv and data file
proc zap_metal::runs {} {
    variable zaps
    variable levels
    variable rises
    set runs {}
    foreach {zap direction} $zaps {
        foreach level $levels {
            foreach rise $rises {
                lappend runs [dict create zap $zap level ${level}kv rise $rise kv [expr {$direction * $level}] \
                    file zap_${zap}_${level}kv_${rise}ns.txt]
            }
        }
    }
    return $runs
}

# Name the wrdata vector of a finger's source
proc zap_metal::vector {source} {
    return v.xdut.$source#branch
}

# Write the deck of every zap, level and rise
proc zap_metal::deck {root header netlist vectors runs} {
    variable stop
    set lines [list \
        "* Finger currents of the pad under PS and ND zaps, written by benches/zap_metal.tcl" \
        ".include $header" \
        ".include [file join $root benches hbm_network.sp]" \
        ".include $netlist" \
        ".param kv=1 rise=2" \
        "Xhbm zap return hbm_network kv={kv} rise={rise}" \
        "Vzap zap pad 0"]

    # Return the zap at ground for PS (kv > 0) and at VDD for ND, with the
    # unused return left open through 1 GOhm, so that one deck runs both
    # zaps. An ND run wired as hbm_nd_1kv.sp gave the same currents to five
    # digits.
    lappend lines \
        "Rground return 0 {kv > 0 ? 1e-3 : 1e9}" \
        "Rrail return vdd {kv > 0 ? 1e9 : 1e-3}" \
        "Crail vdd 0 10p" \
        "Xdut pad core vdd vss $fingers::cell" \
        "Vvss vss 0 0" \
        ".option vntol=1e-4 abstol=1e-6 itl4=100" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames"
    foreach run $runs {
        lappend lines \
            "alterparam kv = [dict get $run kv]" \
            "alterparam rise = [dict get $run rise]" \
            "reset" \
            "tran 1p $stop 0 1n" \
            "wrdata [dict get $run file] [join [list vzap#branch vvss#branch {*}$vectors] { }]" \
            "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Find a column of the currents
proc zap_metal::column {data name} {
    set column [lsearch -exact [dict get $data names] [string tolower $name]]
    if {$column < 0} { error "zap_metal: no column $name in the currents" }
    return $column
}

# Find the row of the largest zap current. The run must reach stop in s,
# and the zap current must have fallen from its peak by the end.
proc zap_metal::peak {data stop} {
    set rows [dict get $data rows]
    set column [column $data vzap#branch]
    set end [lindex $rows end 0]
    if {$end < $stop * (1 - 1e-6)} { error "zap_metal: the run ends at $end s, before [format %g $stop] s" }
    set best 0
    set peak -1
    set index 0
    foreach row $rows {
        set current [expr {abs([lindex $row $column])}]
        if {$current > $peak} {
            set best $index
            set peak $current
        }
        incr index
    }
    if {$peak <= 0} { error "zap_metal: the zap carries no current" }
    if {$best == [llength $rows] - 1} { error "zap_metal: the zap current still rises at the end of the run ($end s)" }
    return $best
}

# Read the currents of some vectors at a row
proc zap_metal::currents_at {data values vectors} {
    set currents {}
    foreach vector $vectors { lappend currents [expr {double([lindex $values [column $data $vector]])}] }
    return $currents
}

# Check each carrying group's finger sum against its reference current at a
# row, with the zap current turned positive. Returns a list of {group sum
# reference label miss}.
proc zap_metal::check_sums {data row zap sources} {
    variable zaps
    variable carriers
    variable idle
    variable sum_limit
    set values [lindex [dict get $data rows] $row]
    set direction [dict get $zaps $zap]
    set bypass [tcl::mathop::+ 0.0 {*}[currents_at $data $values [dict get $sources [dict get $idle $zap]]]]
    set results {}
    foreach {group reference} [dict get $carriers $zap] {
        set currents [currents_at $data $values [dict get $sources $group]]
        if {$reference eq "vss"} {
            set expected [expr {[lindex $values [column $data vvss#branch]] + $bypass}]
            set label "VSS less [dict get $idle $zap]"
        } else {
            set expected [expr {$direction * [lindex $values [column $data vzap#branch]] + $bypass}]
            set label "zap less [dict get $idle $zap]"
        }
        if {[catch {fingers::check_sum $currents $expected $sum_limit $label} miss]} {
            error "zap_metal: $group: [regsub {^fingers: } $miss {}]"
        }
        lappend results [list $group [tcl::mathop::+ 0.0 {*}$currents] $expected $label $miss]
    }
    return $results
}

# Find the largest |current| of the vectors over every row, as {amps time vector}
proc zap_metal::largest {data vectors} {
    set columns {}
    foreach vector $vectors { lappend columns [column $data $vector] }
    set best {-1 0 ""}
    foreach row [dict get $data rows] {
        foreach column $columns vector $vectors {
            set current [expr {abs([lindex $row $column])}]
            if {$current > [lindex $best 0]} { set best [list $current [lindex $row 0] $vector] }
        }
    }
    if {[lindex $best 0] < 0} { error "zap_metal: no finger currents" }
    return $best
}

# Measure one run: the zap peak, the sums there and each carrying group's
# largest finger current
proc zap_metal::measure {data zap sources} {
    variable stop
    variable carriers
    variable idle
    set row [peak $data $stop]
    set values [lindex [dict get $data rows] $row]
    set idle_currents [currents_at $data $values [dict get $sources [dict get $idle $zap]]]
    set result [dict create time [lindex $values 0] \
        zap [expr {abs([lindex $values [column $data vzap#branch]])}] \
        bypass [tcl::mathop::+ 0.0 {*}$idle_currents] \
        sums [check_sums $data $row $zap $sources] shares {}]
    # Take every group's largest finger current in every run, so that a
    # diode array in breakdown on the other zap counts too
    foreach group [lsort [dict keys $sources]] {
        dict set result shares $group [largest $data [dict get $sources $group]]
    }
    return $result
}

# Keep the largest of a dict entry and a value
proc zap_metal::keep_largest {name keys value} {
    upvar 1 $name table
    if {![dict exists $table {*}$keys] || $value > [dict get $table {*}$keys]} {
        dict set table {*}$keys $value
    }
}

# Write the currents file from the measured runs, given as {run result ...}
proc zap_metal::currents_text {netlist measured counts} {
    variable groups
    variable paths
    variable carriers
    set levels [dict create]
    set shares [dict create]
    set carried [dict create]
    foreach {run result} $measured {
        set level [dict get $run level]
        keep_largest levels $level [dict get $result zap]
        dict for {group share} [dict get $result shares] {
            keep_largest shares [list $level $group] [lindex $share 0]
        }
        foreach {group reference} [dict get $carriers [dict get $run zap]] {
            dict set carried $level $group 1
        }
    }
    if {[dict size $levels] == 0} { error "zap_metal: no measured run" }

    set lines [list "# Zap currents, written by benches/zap_metal.tcl from $netlist"]
    dict for {level amps} $levels {
        lappend lines "level $level [format %#.5g $amps]"
    }
    foreach group $groups {
        set size [list [dict get $group width] [dict get $group length]]
        if {[dict get $group kind] eq "diode"} { set size [lsort -real $size] }
        set name [dict get $group name]
        if {![dict exists $counts $name]} { error "zap_metal: no finger count of group $name" }
        lappend lines [format "group %s %s %g %g %d" $name [dict get $group label] {*}$size [dict get $counts $name]]
    }
    dict for {level amps} $levels {
        foreach group $groups {
            set name [dict get $group name]
            if {![dict exists $carried $level $name]} { error "zap_metal: no run at $level in which $name carries the zap" }
            lappend lines "share $level $name [format %#.5g [dict get $shares $level $name]]"
        }
    }
    foreach path $paths { lappend lines "path [join $path { }]" }
    return [join $lines \n]
}

# Find the zap-metal check, failing when it is missing
proc zap_metal::check_script {root} {
    set script [file join $root checks zap_metal.py]
    if {![file isfile $script]} {
        error "zap_metal: the zap-metal check $script is missing, so the zap-path metal cannot be judged"
    }
    return $script
}

# Run the zap-metal check on the currents file and print its output
proc zap_metal::run_check {root currents} {
    global env
    set script [check_script $root]
    set python python3
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} { set python $env(PYTHON_EXE) }
    set gds [file join $root build gds esd_pad.gds]
    puts "# running [file tail $python] $script --gds $gds --currents $currents"
    flush stdout
    set failed [catch {exec $python $script --gds $gds --currents $currents 2>@stderr} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$output ne ""} { puts $output }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "zap_metal: checks/zap_metal.py exited [lindex $code 2]"
        }
        error "zap_metal: cannot run $python $script: $output"
    }
}

# Print one run's figures
proc zap_metal::report {run result} {
    variable idle
    set parts {}
    foreach sum [dict get $result sums] {
        lassign $sum group total expected label miss
        lappend parts [format "%s %.5g A to %s %.5g A (%+.2f%%)" $group $total $label $expected [expr {$miss * 100}]]
    }
    dict for {group share} [dict get $result shares] {
        lassign $share amps time vector
        regexp {vfinger_([^#]+)} $vector -> finger
        lappend parts [format "%s largest %.5g A (%s at %.4g ns)" $group $amps [string toupper $finger] [expr {$time * 1e9}]]
    }
    return [format "# %s %s %s ns: zap %.5g A at %.4g ns, %s %.5g A, %s" [dict get $run zap] [dict get $run level] \
        [dict get $run rise] [dict get $result zap] [expr {[dict get $result time] * 1e9}] \
        [dict get $idle [dict get $run zap]] [dict get $result bypass] [join $parts {, }]]
}

# Rewrite the netlist, zap it, write the currents and run the check
proc zap_metal::run {root netlist header folder} {
    variable groups
    check_script $root
    if {![file readable $netlist]} { error "zap_metal: cannot read the netlist '$netlist'" }
    if {![file readable $header]} { error "zap_metal: cannot read the header '$header'" }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    lassign [fingers::rewrite_groups $text $groups] rewritten found

    # Note the sources of each group
    set sources [dict create]
    set counts [dict create]
    set vectors {}
    set found_text {}
    dict for {group fingers} $found {
        foreach finger $fingers {
            dict lappend sources $group [vector [lindex $finger 1]]
            lappend vectors [vector [lindex $finger 1]]
        }
        dict set counts $group [llength $fingers]
        lappend found_text "[llength $fingers] $group"
    }
    puts "# fingers found: [join $found_text {, }]"
    flush stdout

    # Write the rewritten netlist and the deck
    set copy [file join $folder zap_metal.spice]
    set handle [open $copy w]
    puts $handle "* Pad fingers behind 0 V sources, written by benches/zap_metal.tcl from $netlist"
    puts $handle $rewritten
    close $handle
    set runs [runs]
    set deck [file join $folder zap_metal.sp]
    set handle [open $deck w]
    puts $handle [deck $root [file normalize $header] $copy $vectors $runs]
    close $handle

    # Run every zap
    foreach run $runs { file delete -force [file join $folder [dict get $run file]] }
    set log [file join $folder zap_metal.log]
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >&$log} message]
    cd $here
    fingers::check_log $log
    if {$failed} { error "zap_metal: ngspice failed ($message), see $log" }
    puts [format "# ngspice ran %d zaps in %.1f s" [llength $runs] [expr {([clock milliseconds] - $start) / 1000.0}]]
    flush stdout

    # Measure each run
    set measured {}
    foreach run $runs {
        set data [fingers::read_currents [file join $folder [dict get $run file]]]
        if {[catch {measure $data [dict get $run zap] $sources} result]} {
            error "$result at [dict get $run zap] [dict get $run level] [dict get $run rise] ns"
        }
        puts [report $run $result]
        lappend measured $run $result
    }

    # Write the currents and judge the metal
    set currents [file join $folder zap_currents.txt]
    set handle [open $currents w]
    puts $handle [currents_text $netlist $measured $counts]
    close $handle
    puts "# currents written to $currents"
    run_check $root $currents
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "usage: tclsh benches/zap_metal.tcl, with SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR set"
            exit 2
        }
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[catch {
        zap_metal::run $root [file normalize $env(SIGNOFF_NETLIST)] $env(SIGNOFF_HEADER) [file normalize $env(SIGNOFF_DIR)]
    } message]} {
        puts stderr $message
        exit 1
    }
}
