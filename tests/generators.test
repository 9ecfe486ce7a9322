# Generator regression sets in Magic

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
source [file join $cases generator_netlist.tcl]
source [file join $cases generator_sets.tcl]

# Read the netlist cases
test generators-netlist-good {a clamp with drain and source in both orders passes} -body {
    set found [netlist::read [file join $cases generator_good.spice]]
    set expect [netlist::expected {clamp_nfet -fingers 4 -width 5 -length 1}]
    list [dict get $found cell] [netlist::port_problems $found [dict get $expect ports] {}] \
        [netlist::device_problems $found $expect {}]
} -result {case_good {} {}}

test generators-netlist-diode {diode sizes come back in um} -body {
    set found [netlist::read [file join $cases generator_diode.spice]]
    set expect [netlist::expected {diode_pd2nw_array -fingers 2 -width 1 -length 5}]
    list [netlist::port_problems $found [dict get $expect ports] {}] [netlist::device_problems $found $expect {}]
} -result {{} {}}

test generators-netlist-wrong-net {a device with its gate on an unnamed net fails} -body {
    set found [netlist::read [file join $cases generator_wrong_net.spice]]
    netlist::device_problems $found [netlist::expected {clamp_nfet -fingers 4 -width 5 -length 1}] {}
} -result {{X0: terminals on S a_202_1040# D G, not D/S G S/D B}}

test generators-netlist-missing-port {a port dropped by a short fails} -body {
    set found [netlist::read [file join $cases generator_missing_port.spice]]
    netlist::port_problems $found {D S G B} {}
} -result {{port B missing}}

test generators-netlist-empty {an empty netlist fails} -body {
    netlist::read [file join $cases generator_empty.spice]
} -returnCodes error -result {netlist: no subcircuit}

test generators-netlist-garbled {a size with no value fails} -body {
    netlist::read [file join $cases generator_garbled.spice]
} -returnCodes error -match glob -result {netlist: cannot read 'w=' in: X0 *}

test generators-netlist-missing {a missing netlist fails} -body {
    netlist::read [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {netlist: cannot read*}

test generators-netlist-no-ends {a subcircuit cut short fails} -body {
    netlist::parse ".subckt cut D S G B\nX0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1\n"
} -returnCodes error -result {netlist: subcircuit cut has no .ends}

test generators-netlist-stray {a line of another kind fails} -body {
    netlist::parse ".subckt stray A C\nC0 A C 1f\n.ends\n"
} -returnCodes error -result {netlist: cannot read line: C0 A C 1f}

# Hold sizes to their tolerances from both sides
proc one_clamp {w l} {
    netlist::parse ".subckt one D S G B\nX0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=$w l=$l\n.ends\n"
}
proc one_diode {area perim} {
    netlist::parse ".subckt one A C\nX0 A C sky130_fd_pr__diode_pw2nd_05v5 perim=$perim area=$area\n.ends\n"
}

test generators-netlist-width-inside {a width or length 0.0009 um off passes} -body {
    set expect [netlist::expected {clamp_nfet -fingers 2 -width 5 -length 1}]
    dict set expect count 1
    list [netlist::device_problems [one_clamp 5.0009 1] $expect {}] [netlist::device_problems [one_clamp 4.9991 0.9991] $expect {}]
} -result {{} {}}

test generators-netlist-width-past {a width or length 0.0011 um off fails} -body {
    set expect [netlist::expected {clamp_nfet -fingers 2 -width 5 -length 1}]
    dict set expect count 1
    list [llength [netlist::device_problems [one_clamp 5.0011 1] $expect {}]] \
        [llength [netlist::device_problems [one_clamp 5 0.9989] $expect {}]]
} -result {1 1}

test generators-netlist-area-past {a diode area or perimeter 2e-5 off fails} -body {
    set expect [netlist::expected {diode_pw2nd_array -fingers 1 -width 1 -length 5}]
    list [netlist::device_problems [one_diode 5e+12 1.2e+07] $expect {}] \
        [llength [netlist::device_problems [one_diode 5.0001e+12 1.2e+07] $expect {}]] \
        [llength [netlist::device_problems [one_diode 5e+12 1.19997e+07] $expect {}]]
} -result {{} 1 1}

test generators-netlist-count {one device short of the fingers fails} -body {
    netlist::device_problems [one_clamp 5 1] [netlist::expected {clamp_nfet -fingers 2 -width 5 -length 1}] {}
} -result {{1 devices of sky130_fd_pr__nfet_g5v0d10v5, expected 2}}

test generators-netlist-joined {a joined port may carry the other name} -body {
    set found [netlist::parse ".subckt ring SUB D S G\nX0 D G S SUB sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1\n.ends\n"]
    set expect [netlist::expected {clamp_nfet -fingers 2 -blocks 1 -width 5 -length 1}]
    dict set expect count 1
    list [netlist::port_problems $found {D S G B SUB} {{B SUB}}] [netlist::device_problems $found $expect {{B SUB}}] \
        [netlist::port_problems $found {D S G B SUB} {}]
} -result {{} {} {{port B missing}}}

# Hold a pfet array to its model and terminals as the nfet's
proc two_pfets {first second} {
    netlist::parse ".subckt two D S G B\nX0 $first sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5\nX1 $second sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5\n.ends\n"
}

test generators-netlist-pfet-good {a pfet array with drain and source in both orders passes} -body {
    set expect [netlist::expected {mos_array -type p -fingers 2 -width 2 -length 0.5}]
    netlist::device_problems [two_pfets {D G S B} {S G D B}] $expect {}
} -result {}

test generators-netlist-pfet-wrong-net {a pfet with its body or gate on another net fails} -body {
    set expect [netlist::expected {mos_array -type p -fingers 2 -width 2 -length 0.5}]
    netlist::device_problems [two_pfets {D G S S} {S B D G}] $expect {}
} -result {{X0: terminals on D G S S, not D/S G S/D B} {X1: terminals on S B D G, not D/S G S/D B}}

test generators-netlist-pfet-model {nfets where a pfet array was drawn fail} -body {
    set found [netlist::parse ".subckt one D S G B\nX0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n.ends\n"]
    set expect [netlist::expected {mos_array -type p -fingers 2 -width 2 -length 0.5}]
    netlist::device_problems $found $expect {}
} -result {{X0: unexpected model sky130_fd_pr__nfet_g5v0d10v5} {0 devices of sky130_fd_pr__pfet_g5v0d10v5, expected 2}}

test generators-netlist-nfet-model {an nfet array expects the nfet model} -body {
    dict get [netlist::expected {mos_array -type n -fingers 4 -width 1 -length 0.5}] model
} -result sky130_fd_pr__nfet_g5v0d10v5

test generators-netlist-mos-type {a mos_array call without a known type has no device check} -body {
    list [catch {netlist::expected {mos_array -fingers 2 -width 2 -length 0.5}} first] $first \
        [catch {netlist::expected {mos_array -type q -fingers 2 -width 2 -length 0.5}} second] $second
} -result {1 {netlist: no device check for mos_array -type ''} 1 {netlist: no device check for mos_array -type 'q'}}

test generators-netlist-shorts {shorted port pairs are read from Magic output} -body {
    netlist::shorts "Extracting c1 into c1.ext:\nWarning:  Ports \"B\" and \"G\" are electrically shorted.\nWarning:  Ports \"B\" and \"G\" are electrically shorted.\n"
} -result {{B G}}

# Split the sets over two Magic processes, alternating in list order
set names [dict keys $generator_sets]
set halves [list {} {}]
set index 0
foreach name $names {
    lset halves [expr {$index % 2}] end+1 $name
    incr index
}
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cosyguard_generators_[pid]]
file delete -force $folder
file mkdir $folder

# Start both processes and read their reports as they come
set magic_rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set script [file join $cases generator_draw.tcl]
set results [dict create]
set current [dict create]
set running 0
set started [clock milliseconds]
puts "  drawing [llength $names] sets in two Magic processes"
foreach half $halves {
    set env(GENERATOR_SETS) $half
    set env(GENERATOR_OUT) $folder
    set channel [open |[list magic -dnull -noconsole -rcfile $magic_rc $script < /dev/null 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list magic_line $channel]
    dict set current $channel ""
    incr running
}
unset env(GENERATOR_SETS) env(GENERATOR_OUT)

# Keep each set's lines of output, and report it when its DRC count arrives
proc magic_line {channel} {
    global results current running folder
    if {[gets $channel line] < 0} {
        if {[eof $channel]} {
            fconfigure $channel -blocking 1
            catch {close $channel}
            incr running -1
            set ::event eof
        }
        return
    }
    if {[string match "SETS DONE" $line]} {
        dict set results done,$channel 1
        return
    }
    if {![regexp {^(?:SET|RULE) (\w+): (.*)$} $line -> name rest]} {
        set name [dict get $current $channel]
        if {$name ne ""} { dict append results $name,output "$line\n" }
        return
    }
    if {$rest eq "begin"} {
        dict set current $channel $name
        return
    }
    dict append results $name,output "$line\n"
    if {[regexp {^drc (\d+)$} $rest -> count]} {
        dict set results $name,drc $count
        report $name $count
    } elseif {[regexp {^size (\S+) (\S+)$} $rest -> width height]} {
        dict set results $name,size [list $width $height]
    } elseif {[regexp {^gap (\S+)$} $rest -> gap]} {
        dict set results $name,gap $gap
    } elseif {[regexp {^ring cuts (\d+) pitch (\S+)$} $rest -> cuts pitch]} {
        dict set results $name,pitch $pitch
    } elseif {[string match "error: *" $rest]} {
        puts "  $name: $rest"
    }
}

# Print one line for a drawn set, then the rules that fired
proc report {name count} {
    global results folder
    set devices "no netlist"
    if {![catch {netlist::read [file join $folder $name.spice]} found]} {
        set number [llength [dict get $found devices]]
        set devices "$number device[expr {$number == 1 ? "" : "s"}]"
    }
    set shorted {}
    foreach pair [netlist::shorts [dict get $results $name,output]] { lappend shorted [join $pair " and "] }
    set note [expr {[llength $shorted] ? ", ports [join $shorted {, }] shorted" : ""}]
    puts "  $name: $count DRC errors, $devices$note"
    foreach line [split [dict get $results $name,output] \n] {
        if {[regexp {^RULE \w+: (.*)$} $line -> rule]} { puts "    $rule" }
    }
}

# Wait for both, ending them at the time limit
set limit 300
set timer [after [expr {$limit * 1000}] {set event timeout}]
set event ""
while {$running > 0 && $event ne "timeout"} { vwait event }
after cancel $timer
if {$event eq "timeout"} {
    puts "  Magic did not finish within $limit s"
    foreach channel [dict keys $current] {
        catch { exec kill {*}[pid $channel] }
        catch { close $channel }
    }
}
puts [format "  Magic ran for %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

test generators-complete {both Magic processes drew every set to the end} -body {
    set missing {}
    foreach name $names {
        if {![dict exists $results $name,drc]} { lappend missing $name }
    }
    set done 0
    foreach channel [dict keys $current] { incr done [dict exists $results done,$channel] }
    list $done $missing
} -result {2 {}}

# Hold each set to DRC, size, ports and devices
foreach name $names {
    set entry [dict get $generator_sets $name]
    set expect [netlist::expected [dict get $entry cell]]
    set ports [dict get $expect ports]
    set joined [expr {[dict exists $entry joined] ? [list [dict get $entry joined]] : {}}]
    if {[dict exists $entry ring]} {
        set ring_type [dict get [dict get $entry ring] -type]
        lappend ports [expr {$ring_type eq "p" ? "SUB" : "WELL"}]
        set ports [lsort -unique $ports]
    }

    test generators-$name-drc "$name has no DRC error" -body {
        if {![dict exists $results $name,drc]} { error "not drawn" }
        dict get $results $name,drc
    } -result 0

    test generators-$name-size "$name fits in 400 um by 400 um" -body {
        if {![dict exists $results $name,size]} { error "not drawn" }
        lassign [dict get $results $name,size] width height
        expr {$width <= 400 && $height <= 400}
    } -result 1

    test generators-$name-ports "$name has every port on its own net" -body {
        set found [netlist::read [file join $folder $name.spice]]
        set problems [netlist::port_problems $found $ports $joined]
        set output [expr {[dict exists $results $name,output] ? [dict get $results $name,output] : ""}]
        foreach pair [netlist::shorts $output] {
            if {[lsort $pair] ni [lmap pair_joined $joined {lsort $pair_joined}]} {
                lappend problems "ports [join $pair { and }] shorted"
            }
        }
        set problems
    } -result {}

    test generators-$name-devices "$name extracts the devices its parameters give" -body {
        set problems [netlist::device_problems [netlist::read [file join $folder $name.spice]] $expect $joined]
        if {[llength $problems] > 6} {
            set problems [concat [lrange $problems 0 4] [list "and [expr {[llength $problems] - 5}] more"]]
        }
        set problems
    } -result {}

    if {[dict exists $entry least]} {
        set least [format %.3f [dict get $entry least]]
        test generators-$name-gap "$name ring at the least gap of $least um" -body {
            if {![dict exists $results $name,gap]} { error "no gap reported" }
            dict get $results $name,gap
        } -result $least
    }

    if {[dict exists $entry ring]} {
        set pitch [dict get [dict merge {-pitch 0.34} [dict get $entry ring]] -pitch]
        test generators-$name-pitch "$name ring cuts at no less than $pitch um" -body {
            if {![dict exists $results $name,pitch]} { error "no ring cuts measured" }
            set measured [dict get $results $name,pitch]
            if {![string is double -strict $measured]} { error "no two ring cuts in a row" }
            expr {$measured >= $pitch - 0.001 ? "ok" : "pitch $measured um"}
        } -result ok
    }
}

file delete -force $folder
cleanupTests
