#!/usr/bin/env tclsh
# Finger-current spread of the rail clamp

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval fingers {
    variable model sky130_fd_pr__nfet_g5v0d10v5
    variable width 23.5
    variable length 1
    variable cell esd_pad
    variable rises {2 10}
    variable stop 60e-9
    variable sum_limit 0.01
}

# Take the net of a node, the part before "__", as signoff names net pieces
proc fingers::net {node} {
    regsub {__.*$} $node {} net
    return [string toupper $net]
}

# Fold continuation lines into logical lines of {number text original}
proc fingers::logical {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match {+*} $line]} {
            if {[llength $lines] == 0} { error "fingers: line $number continues no line: $line" }
            lassign [lindex $lines end] first joined original
            lset lines end [list $first "$joined [string range $line 1 end]" "$original\n$line"]
        } else {
            lappend lines [list $number $line $line]
        }
    }
    return $lines
}

# Split an instance line into name, nodes, model and a dict of parameters
proc fingers::instance {number line} {
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -regexp $words {=}]
    if {$first < 0} { set first [llength $words] }
    if {$first < 3} { error "fingers: cannot read line $number: $line" }
    set parameters [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "fingers: cannot read line $number: $line"
        }
        dict set parameters [string tolower $key] $value
    }
    return [list [lindex $words 0] [lrange $words 1 [expr {$first - 2}]] [lindex $words [expr {$first - 1}]] $parameters]
}

# Describe the clamp's fingers as a group for rewrite_groups
proc fingers::clamp {} {
    variable model
    variable width
    variable length
    return [dict create name clamp model $model kind nfet width $width length $length net VSS]
}

# Give the terminal count of a kind and the terminals that may face the
# group's net, as {pin role ...}
proc fingers::terminals {kind} {
    switch -- $kind {
        nfet { return {4 {0 drain 2 source}} }
        diode { return {2 {0 anode 1 cathode}} }
    }
    error "fingers: no finger kind $kind"
}

# Tell whether an instance has a group's size, failing on a size that is no
# number. A diode's width and length are held as its area and perimeter.
proc fingers::sized {group name parameters line original} {
    set width [dict get $group width]
    set length [dict get $group length]
    if {[dict get $group kind] eq "nfet"} {
        set wanted [dict create w $width l $length]
    } else {
        set wanted [dict create area [expr {$width * $length}] perim [expr {2 * ($width + $length)}]]
    }
    dict for {key value} $wanted {
        if {![dict exists $parameters $key] || ![regexp $wrdata::pattern [dict get $parameters $key]]} {
            error "fingers: cannot read $key of $name at line $line: $original"
        }
    }
    dict for {key value} $wanted {
        if {abs([dict get $parameters $key] - $value) > 1e-6} { return 0 }
    }
    return 1
}

# Name a group's finger size for messages
proc fingers::size_text {group} {
    if {[dict get $group kind] eq "nfet"} {
        return "w=[dict get $group width] l=[dict get $group length]"
    }
    return "[dict get $group width] um by [dict get $group length] um"
}

# Read a netlist, find the clamp's fingers and move each finger's VSS-side
# terminal onto its own node behind a 0 V source. Returns the rewritten text
# and a list of {instance source} in netlist order.
proc fingers::rewrite {text} {
    lassign [rewrite_groups $text [list [clamp]]] rewritten found
    return [list $rewritten [dict get $found clamp]]
}

# Find the fingers of each group, given as a dict of name, model, kind (nfet
# or diode), width, length and net, and move the terminal of each finger on
# that net onto its own node behind a 0 V source. Returns the rewritten text
# and a dict of each group's {instance source} list in netlist order.
proc fingers::rewrite_groups {text groups} {
    variable cell
    if {[llength $groups] == 0} { error "fingers: no finger group to find" }

    # Parse every line and note the fingers
    set found {}
    set names [dict create]
    set nodes [dict create]
    set inside ""
    set index -1
    set lines [logical $text]
    foreach entry $lines {
        incr index
        lassign $entry line words
        set words [regexp -all -inline {\S+} $words]
        if {[llength $words] == 0} { continue }
        set first [lindex $words 0]
        if {[string match {[*]*} $first]} { continue }
        if {[string match {.*} $first]} {
            switch -- [string tolower $first] {
                .subckt {
                    if {[llength $words] < 2} { error "fingers: cannot read line $line: [lindex $entry 1]" }
                    set inside [string tolower [lindex $words 1]]
                }
                .ends { set inside "" }
            }
            continue
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_.#:\[\]<>-]*$} $first] || [llength $words] < 3} {
            error "fingers: cannot read line $line: [lindex $entry 1]"
        }
        set key [string tolower $first]
        if {$inside ne "" && [dict exists $names $inside,$key]} {
            error "fingers: line $line repeats the instance name $first"
        }
        dict set names $inside,$key 1
        if {![string match -nocase x* $first]} {
            foreach node [lrange $words 1 2] { dict set nodes [string tolower $node] 1 }
            continue
        }
        lassign [instance $line [lindex $entry 1]] name pins device parameters
        foreach node $pins { dict set nodes [string tolower $node] 1 }

        # Take a device of a group's model and size as a finger
        set group ""
        foreach candidate $groups {
            if {[string equal -nocase $device [dict get $candidate model]]
                    && [sized $candidate $name $parameters $line [lindex $entry 1]]} {
                set group $candidate
                break
            }
        }
        if {$group eq ""} { continue }
        lassign [terminals [dict get $group kind]] count sides
        if {[llength $pins] != $count} {
            error "fingers: finger $name at line $line has [llength $pins] terminals, not $count"
        }
        if {$inside ne $cell} { error "fingers: finger $name at line $line is outside .subckt $cell" }

        # Find the one terminal on the group's net
        set net [dict get $group net]
        set facing {}
        foreach {pin role} $sides {
            if {[net [lindex $pins $pin]] eq $net} { lappend facing $pin }
        }
        lassign $sides - one - other
        if {[llength $facing] == 0} {
            error "fingers: finger $name at line $line has no $one or $other on a $net net: [lindex $entry 1]"
        }
        if {[llength $facing] == 2} {
            error "fingers: finger $name at line $line has both $one and $other on $net nets: [lindex $entry 1]"
        }
        lappend found [list $index $name $pins [lindex $facing 0] [dict get $group name]]
    }
    foreach group $groups {
        if {[lsearch -exact -index 4 $found [dict get $group name]] < 0} {
            error "fingers: no [dict get $group name] finger ([dict get $group model], [size_text $group]) in the netlist"
        }
    }

    # Move each finger's terminal behind its own 0 V source
    set result [dict create]
    foreach group $groups { dict set result [dict get $group name] {} }
    foreach finger $found {
        lassign $finger index name pins pin group
        set node fingers_[string tolower $name]
        if {[dict exists $nodes $node]} { error "fingers: the netlist already has a node $node" }
        set source vfinger_[string tolower $name]
        set words [regexp -all -inline {\S+} [lindex $lines $index 1]]
        lset words [expr {$pin + 1}] $node
        lset lines $index 2 "[join $words { }]\n$source $node [lindex $pins $pin] 0"
        dict lappend result $group [list $name $source]
    }
    set out {}
    foreach entry $lines { lappend out [lindex $entry 2] }
    return [list [join $out \n] $result]
}

# Read a wrdata file written with wr_singlescale and wr_vecnames into a dict
# of the column names and the rows
proc fingers::read_currents {path} {
    set table [wrdata::named fingers $path 1]
    dict set table names [string tolower [dict get $table names]]
    return $table
}

# Find the time point of the largest total finger current, and the current of
# every finger and of the VSS pin there. The run must reach stop in s.
proc fingers::at_peak {data sources vss stop} {
    set names [dict get $data names]
    set rows [dict get $data rows]
    set columns {}
    foreach name [list $vss {*}$sources] {
        set column [lsearch -exact $names [string tolower $name]]
        if {$column < 0} { error "fingers: no column $name in the currents" }
        lappend columns $column
    }
    set end [lindex $rows end 0]
    if {$end < $stop * (1 - 1e-6)} { error "fingers: the run ends at $end s, before [format %g $stop] s" }
    set best -1
    set peak 0
    set index 0
    foreach row $rows {
        set total 0.0
        foreach column [lrange $columns 1 end] { set total [expr {$total + [lindex $row $column]}] }
        if {$best < 0 || $total > $peak} {
            set best $index
            set peak $total
        }
        incr index
    }
    if {$best == [llength $rows] - 1} {
        error "fingers: the clamp current still rises at the end of the run ($end s)"
    }
    if {$peak <= 0} { error "fingers: the clamp carries no current" }
    set row [lindex $rows $best]
    set currents {}
    foreach column [lrange $columns 1 end] { lappend currents [expr {double([lindex $row $column])}] }
    return [dict create time [lindex $row 0] total $peak vss [expr {double([lindex $row [lindex $columns 0]])}] currents $currents]
}

# Fail when the finger currents miss the VSS current, or the reference
# named, by more than the limit
proc fingers::check_sum {currents vss {limit 0.01} {reference VSS}} {
    set total 0.0
    foreach current $currents { set total [expr {$total + $current}] }
    if {$vss <= 0} { error "fingers: the $reference current at the peak is [format %.6g $vss] A, not positive" }
    set miss [expr {($total - $vss) / $vss}]
    if {abs($miss) > $limit} {
        error [format "fingers: the fingers carry %.6g A and %s %.6g A, %.3f%% apart, more than %g%%" \
            $total $reference $vss [expr {$miss * 100}] [expr {$limit * 100}]]
    }
    return $miss
}

# Take the spread, (largest - smallest) / mean, and the largest finger's share
# of the total, both in percent
proc fingers::spread {currents} {
    if {[llength $currents] == 0} { error "fingers: no finger currents" }
    set total 0.0
    set largest [lindex $currents 0]
    set smallest $largest
    foreach current $currents {
        set total [expr {$total + $current}]
        if {$current > $largest} { set largest $current }
        if {$current < $smallest} { set smallest $current }
    }
    if {$total <= 0} { error "fingers: the finger currents add up to [format %.6g $total] A, not a positive current" }
    set mean [expr {$total / [llength $currents]}]
    return [dict create spread [expr {($largest - $smallest) / $mean * 100}] share [expr {$largest / $total * 100}] \
        largest $largest smallest $smallest]
}

# Check and print the figures from one peak per rise, given as {rise peak ...}
proc fingers::report {peaks fingers} {
    variable sum_limit
    set lines {}
    set worst ""
    foreach {rise peak} $peaks {
        set currents [dict get $peak currents]
        if {[llength $currents] != [llength $fingers]} {
            error "fingers: [llength $currents] currents for [llength $fingers] fingers at the $rise ns rise"
        }
        if {[catch {check_sum $currents [dict get $peak vss] $sum_limit} message]} {
            error "$message at the $rise ns rise"
        }
        set result [spread $currents]
        lappend lines [format "spread_%sns_pct = %.4f" $rise [dict get $result spread]]
        set big [lindex $fingers [lsearch -exact $currents [dict get $result largest]] 0]
        set small [lindex $fingers [lsearch -exact $currents [dict get $result smallest]] 0]
        lappend lines [format "# %s ns rise: peak of %.6g A at %.4g ns, VSS %.6g A, %s largest at %.6g A, %s smallest at %.6g A" \
            $rise [dict get $peak total] [expr {[dict get $peak time] * 1e9}] [dict get $peak vss] \
            $big [dict get $result largest] $small [dict get $result smallest]]
        if {$worst eq "" || [dict get $result spread] > [dict get $worst spread]} {
            set worst [dict merge $result [dict create rise $rise]]
        }
    }
    lappend lines [format "spread_pct = %.4f" [dict get $worst spread]]
    lappend lines [format "share_max_pct = %.4f" [dict get $worst share]]
    lappend lines "# [llength $fingers] fingers, worse at the [dict get $worst rise] ns rise"
    return [join $lines \n]
}

# Write the zap deck of both rises
proc fingers::deck {root header netlist sources} {
    variable rises
    variable stop
    variable cell
    set vectors [list vvss#branch]
    foreach source $sources { lappend vectors v.xdut.$source#branch }

    # Read the VSS current through a 0 V source. hbm_ps_1kv ties VSS to
    # ground because such a source stopped its 0.6 us runs, but these 60 ns
    # runs finish with it at all five corners.
    return [join [list \
        "* Finger currents of the clamp under a 1 kV PS zap, written by benches/fingers.tcl" \
        ".include $header" \
        ".include [file join $root benches hbm_network.sp]" \
        ".include $netlist" \
        ".param kv=1 rise=2" \
        "Xhbm zap 0 hbm_network kv={kv} rise={rise}" \
        "Vzap zap pad 0" \
        "Crail vdd 0 10p" \
        "Xdut pad core vdd vss $cell" \
        "Vvss vss 0 0" \
        ".option vntol=1e-4 abstol=1e-6 itl4=100" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "foreach edge $rises" \
        "  alterparam rise = \$edge" \
        "  reset" \
        "  tran 1p $stop 0 1n" \
        "  wrdata fingers_{\$edge}ns.txt [join $vectors { }]" \
        "  destroy all" \
        "end" \
        ".endc" \
        ".end"] \n]
}

# Fail on a run that ngspice did not finish cleanly
proc fingers::check_log {path} {
    if {![file readable $path]} { error "fingers: cannot read '$path'" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach pattern {
        {(?mi)^\s*(error|fatal)\y(?!\s*=)[^\n]*}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)no such (vector|command)}
        {(?i)unable to open[^\n]*}
        {(?i)is not a valid [^\n]* line, ignored}
        {(?mi)^undefined parameter[^\n]*}
        {(?mi)^too (few|many) parameters for subcircuit[^\n]*}
    } {
        if {[regexp $pattern $text match]} { error "fingers: ngspice: [string trim $match], see $path" }
    }
}

# Rewrite the netlist, zap it at both rises and print the figures
proc fingers::run {root netlist header folder} {
    variable rises
    variable stop
    if {![file readable $netlist]} { error "fingers: cannot read the netlist '$netlist'" }
    if {![file readable $header]} { error "fingers: cannot read the header '$header'" }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    lassign [rewrite $text] rewritten fingers
    puts "# [llength $fingers] clamp fingers found"
    flush stdout

    # Write the rewritten netlist and the deck
    set copy [file join $folder fingers.spice]
    set handle [open $copy w]
    puts $handle "* Clamp fingers behind 0 V sources, written by benches/fingers.tcl from $netlist"
    puts $handle $rewritten
    close $handle
    set sources {}
    foreach finger $fingers { lappend sources [lindex $finger 1] }
    set deck [file join $folder fingers.sp]
    set handle [open $deck w]
    puts $handle [deck $root [file normalize $header] $copy $sources]
    close $handle

    # Run both rises
    foreach rise $rises { file delete -force [file join $folder fingers_${rise}ns.txt] }
    set log [file join $folder fingers.log]
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >&$log} message]
    cd $here
    check_log $log
    if {$failed} { error "fingers: ngspice failed ($message), see $log" }
    puts [format "# ngspice ran both rises in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Read each rise at its peak
    set vectors {}
    foreach source $sources { lappend vectors v.xdut.$source#branch }
    set peaks {}
    foreach rise $rises {
        set data [read_currents [file join $folder fingers_${rise}ns.txt]]
        lappend peaks $rise [at_peak $data $vectors vvss#branch $stop]
    }
    puts [report $peaks $fingers]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "usage: tclsh benches/fingers.tcl, with SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR set"
            exit 2
        }
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[catch {
        fingers::run $root [file normalize $env(SIGNOFF_NETLIST)] $env(SIGNOFF_HEADER) [file normalize $env(SIGNOFF_DIR)]
    } message]} {
        puts stderr $message
        exit 1
    }
}
