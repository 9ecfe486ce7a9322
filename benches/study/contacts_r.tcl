#!/usr/bin/env tclsh
# Zap-path resistance of the contact study cells

namespace eval contacts_r {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Device models of the study cells: the two pins that are tied together,
    # counted from 1, and the ports of the zap path, entry first. A finger's
    # channel and a diode's junction become 0 V sources rather than merged
    # nodes, so that the extracted network is kept as it stands and each
    # short stays a separate branch that ngspice can report.
    variable models {
        sky130_fd_pr__nfet_g5v0d10v5   {pins {1 3} path {D S}}
        sky130_fd_pr__diode_pw2nd_05v5 {pins {1 2} path {A C}}
    }

    # Time allowed for each ngspice run, in seconds
    variable timeout 300
}

source [file join $contacts_r::root calc well_extract.tcl]

# Read the ports, resistors and study devices of a flat extracted subcircuit
proc contacts_r::read_netlist {path} {
    variable models
    if {![file readable $path]} { error "contacts_r: cannot read netlist '$path'" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set subcircuit ""
    set ports {}
    set resistors {}
    set devices {}
    set closed 0
    foreach entry $lines {
        lassign $entry number line
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && $subcircuit eq "" && [llength $words] >= 3} {
            set subcircuit [lindex $words 1]
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends" && $subcircuit ne ""} {
            set closed 1
            break
        } elseif {$subcircuit eq ""} {
            error "contacts_r: cannot parse line $number of '$path', outside a subcircuit: $text"
        } elseif {[string match r* $first] && [llength $words] == 4 && [string is double -strict [lindex $words 3]]} {
            lappend resistors [lrange $words 1 3]
        } elseif {[string match c* $first] && [llength $words] >= 4} {
            continue
        } elseif {[string match x* $first] && [set model [model_of $words]] ne ""} {
            lassign [dict get $models $model pins] one two
            lappend devices [list [lindex $words 0] $model [lindex $words $one] [lindex $words $two]]
        } else {
            error "contacts_r: cannot parse line $number of '$path': $text"
        }
    }
    if {$subcircuit eq ""} { error "contacts_r: no subcircuit in '$path'" }
    if {!$closed} { error "contacts_r: subcircuit '$subcircuit' of '$path' has no .ends" }
    if {[llength $devices] == 0} { error "contacts_r: no study device in '$path'" }
    set kinds [lsort -unique [lmap device $devices { lindex $device 1 }]]
    if {[llength $kinds] > 1} { error "contacts_r: '$path' mixes the models [join $kinds {, }]" }
    return [dict create name $subcircuit ports $ports resistors $resistors devices $devices model [lindex $kinds 0]]
}

# Model name of a subcircuit instance line, or "" for an unknown model
proc contacts_r::model_of {words} {
    variable models
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} { break }
        if {[dict exists $models $word]} {
            set pins [dict get $models $word pins]
            if {[lsearch -exact $words $word] > [tcl::mathfunc::max {*}$pins]} { return $word }
        }
    }
    return ""
}

# Write a DC deck that ties each device's pins through a 0 V source, drives
# 1 A into the entry port and holds the exit port at 0 V. Every other port
# floats on the 1e12 Ohm shunts, so a wrong port reads far too high. names,
# when given, renames the subcircuit's ports by position, for a netlist whose
# ports Magic named after their labels' positions.
proc contacts_r::deck {netlist {names {}}} {
    variable models
    set ports [dict get $netlist ports]
    if {[llength $names] == 0} { set names $ports }
    if {[llength $names] != [llength $ports]} {
        error "contacts_r: '[dict get $netlist name]' has ports $ports against the names $names"
    }
    set nodes {}
    foreach port [dict get $models [dict get $netlist model] path] {
        set index [lsearch -exact $names $port]
        if {$index < 0} { error "contacts_r: '[dict get $netlist name]' has no port '$port'" }
        lappend nodes $port [lindex $ports $index]
    }
    lassign $nodes entry entry_node exit exit_node
    set lines [list "* Zap-path resistance of [dict get $netlist name] from $entry to $exit" \
        ".options rshunt=1e12"]
    set index 0
    foreach resistor [dict get $netlist resistors] {
        lappend lines "R$index [join $resistor]"
        incr index
    }
    set index 0
    foreach device [dict get $netlist devices] {
        lappend lines "Vshort$index [lindex $device 2] [lindex $device 3] 0"
        incr index
    }
    lappend lines "Itest 0 zap 1" "Ventry zap $entry_node 0" "Vexit $exit_node 0 0" \
        ".control" "set num_threads=1" "op" "print v(zap)" ".endc" ".end"
    return [join $lines \n]\n
}

# Port names of a Magic netlist whose ports are named labelNx, from the
# PORT__labelNx node names of signoff's netlist of the same cell
proc contacts_r::label_names {signoff flat} {
    if {![file readable $signoff]} { error "contacts_r: cannot read netlist '$signoff'" }
    set handle [open $signoff]
    set text [read $handle]
    close $handle
    set names [dict create]
    foreach {- port label} [regexp -all -inline {\m([A-Za-z]\w*?)__(label\d+x)} $text] {
        if {[dict exists $names $label] && [dict get $names $label] ne $port} {
            error "contacts_r: '$signoff' names $label both [dict get $names $label] and $port"
        }
        dict set names $label $port
    }
    lmap port [dict get [read_netlist $flat] ports] {
        if {![dict exists $names $port]} { error "contacts_r: '$signoff' gives no name for port '$port' of '$flat'" }
        dict get $names $port
    }
}

# Run the deck in ngspice and return the entry voltage at 1 A, in Ohm
proc contacts_r::resistance {path folder {names {}}} {
    variable timeout
    set netlist [read_netlist $path]
    file mkdir $folder
    set deck [file join $folder [file rootname [file tail $path]].cir]
    set handle [open $deck w]
    puts -nonewline $handle [deck $netlist $names]
    close $handle
    if {[catch {exec timeout $timeout ngspice -b $deck 2>@1} output]} {
        error "contacts_r: ngspice failed on '$deck': $output"
    }
    if {![regexp -line {^v\(zap\)\s*=\s*(\S+)\s*$} $output -> value] || ![string is double -strict $value]} {
        error "contacts_r: no v(zap) in the ngspice output of '$deck': $output"
    }
    return $value
}

# Copy a Magic technology file with every contact value of the extract
# section set to 1 mOhm
proc contacts_r::dry_contacts {tech path} {
    if {![file readable $tech]} { error "contacts_r: cannot read technology file '$tech'" }
    set handle [open $tech]
    set lines [split [read $handle] \n]
    close $handle
    set section ""
    set changed 0
    set result {}
    foreach line $lines {
        set text [string trim [regsub {#.*} $line {}]]
        if {$section eq "" && $text eq "extract"} {
            set section extract
        } elseif {$section eq "extract" && $text eq "end"} {
            set section done
        } elseif {$section eq "extract" && [regexp {^(\s*contact\s+\S+\s+)\d+(.*)$} $line -> head tail]} {
            set line "${head}1$tail"
            incr changed
        }
        lappend result $line
    }
    if {$changed == 0} { error "contacts_r: no contact line in the extract section of '$tech'" }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [join $result \n]
    close $handle
    return $changed
}

# Split the zap-path resistance of a cell into its cut part and its well
# part. Magic is run again on the flattened GDS that signoff left in its log
# with the kit's technology file, which must repeat signoff's figure within
# 1%, with every contact at 1 mOhm and with the well sheets at 1 mOhm/sq.
proc contacts_r::parts {cell folder} {
    variable root
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set tech [file join $pdk sky130A libs.tech magic sky130A.tech]
    set signoff [file join $root build extracted $cell.spice]

    # Take the newest log, because signoff names the log folder of a run
    # after the first cell it extracts; the 1% check below catches a stale one
    set found [glob -nocomplain [file join $root build signoff contacts.extract.* cells $cell rc flat.gds]]
    if {[llength $found] == 0} { error "contacts_r: no flattened GDS of '$cell' under build/signoff; run signoff extract on it first" }
    set gds [lindex [lsort -command {apply {{a b} { expr {[file mtime $a] - [file mtime $b]} }}} $found] end]
    set work [file join $folder $cell]
    set techs [dict create kit "" dry_contacts [file join $work dry_contacts.tech] dry_well [file join $work dry_well.tech]]
    dry_contacts $tech [dict get $techs dry_contacts]
    well_extract::dry_tech $tech [dict get $techs dry_well] well

    set total [resistance $signoff $work]
    set values [dict create total $total]
    dict for {run file} $techs {
        set netlist [well_extract::magic_extract $gds flat $file [file join $work $run]]
        dict set values $run [resistance $netlist [file join $work $run] [label_names $signoff $netlist]]
    }
    if {abs([dict get $values kit] - $total) > 0.01 * $total} {
        error "contacts_r: own extraction of '$cell' gives [dict get $values kit] Ohm against signoff's $total Ohm"
    }
    dict set values contacts [expr {$total - [dict get $values dry_contacts]}]
    dict set values well [expr {$total - [dict get $values dry_well]}]
    dict set values rest [expr {$total - [dict get $values contacts] - [dict get $values well]}]
    return $values
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cells $argv
    set split 0
    if {[lindex $cells 0] eq "--split"} {
        set split 1
        set cells [lrange $cells 1 end]
    }
    if {[llength $cells] == 0} {
        puts stderr "usage: tclsh benches/study/contacts_r.tcl \[--split\] CELL ..."
        exit 2
    }
    set folder [file join $contacts_r::root build study contacts_r]
    if {$split} {
        puts [format "%-16s %10s %10s %10s %10s %10s" cell total_ohm own_ohm cuts_ohm well_ohm rest_ohm]
    } else {
        puts [format "%-16s %-6s %8s %12s" cell path devices ohm]
    }
    foreach cell $cells {
        if {[catch {
            if {$split} {
                set values [contacts_r::parts $cell $folder]
                set line [format "%-16s %10.5f %10.5f %10.5f %10.5f %10.5f" $cell {*}[dict values [dict filter $values key total kit contacts well rest]]]
            } else {
                set path [file join $contacts_r::root build extracted $cell.spice]
                set netlist [contacts_r::read_netlist $path]
                set value [contacts_r::resistance $path $folder]
                set ports [dict get $contacts_r::models [dict get $netlist model] path]
                set line [format "%-16s %-6s %8d %12.5f" $cell [join $ports -] [llength [dict get $netlist devices]] $value]
            }
        } message]} {
            puts stderr $message
            exit 1
        }
        puts $line
    }
}
