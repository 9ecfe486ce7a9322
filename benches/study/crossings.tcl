#!/usr/bin/env tclsh
# Crossing runs of the pad

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    # Crossings: name, transistor corner, resistor and capacitor corner,
    # temperature in C, supply in V and netlist. The netlist is "signoff"
    # for the extraction that signoff simulates, or a Magic extract style
    # for an own extraction of the pad. ss_hot is the CI corner, run again
    # here on both netlists so that each crossing has its reference.
    variable table {
        ss_hot           ss low  low  85  3.3 signoff
        ss_high_hot      ss high high 85  3.3 signoff
        ss_high_cold     ss high high -40 3.3 signoff
        ff_low_hot       ff low  low  85  3.3 signoff
        ff_low_cold      ff low  low  -40 3.3 signoff
        ss_cold_3v0      ss low  low  -40 3.0 signoff
        ff_hot_3v6       ff high high 85  3.6 signoff
        ss_hot_typical   ss low  low  85  3.3 ngspice()
        ss_hot_hrhc      ss low  low  85  3.3 ngspice(hrhc)
    }

    # Rows judged on every run
    variable vcore_max 6.5
    variable ipeak_min 0.600
    variable ipeak_max 0.733

    # Time allowed for each ngspice and Magic run, in seconds
    variable timeout 3600

    # Extractions made in this run, so that each style is extracted once
    variable extracted {}
}

# Header of one crossing, in the form that signoff writes
proc crossings::header {name process res cap temp vdd} {
    variable pdk
    foreach {word allowed} [list $process {tt ss ff sf fs} $res {low high typical} $cap {low high typical}] {
        if {$word ni $allowed} { error "crossings: '$word' is not one of $allowed" }
    }
    if {![string is double -strict $temp] || ![string is double -strict $vdd]} {
        error "crossings: temperature '$temp' and supply '$vdd' must be numbers"
    }
    set kit [file join $pdk sky130A libs.tech combined]
    set nominal [dict create typical nom low low high high]
    set lines [list "* $name: $process, res $res, cap $cap, $temp C, $vdd V"]
    foreach param {MC_MM_SWITCH MC_PR_SWITCH} { lappend lines ".param $param=0" }
    foreach param {corner_factor process_mc_factor mismatch_factor} { lappend lines ".param $param=1" }
    lappend lines ".include $kit/continuous/parameters_fet_$process.spice"
    lappend lines ".include $kit/continuous/parameters_res_[dict get $nominal $res].spice"
    lappend lines ".include $kit/continuous/parameters_cap_[dict get $nominal $cap].spice"
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend lines ".include $kit/continuous/models_$part.spice"
    }
    lappend lines ".include $kit/corners/$process.spice"
    lappend lines ".include $kit/corners/$process/specialized_cells.spice"
    lappend lines ".include $kit/rescap/res_${res}__cap_$cap.spice"
    lappend lines ".include $kit/rescap/res_${res}__cap_${cap}__lin.spice"
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Ports of the top subcircuit of a Magic extraction
proc crossings::ports {path} {
    if {![file readable $path]} { error "crossings: cannot read extraction '$path'" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+flat\s+(.*)$} $line -> words]} {
            if {[llength $found]} { error "crossings: '$path' holds two flat subcircuits" }
            set found [list {*}$words]
            if {![llength $found]} { error "crossings: the flat subcircuit of '$path' has no ports" }
        }
    }
    if {![llength $found]} { error "crossings: '$path' holds no flat subcircuit" }
    if {![regexp -nocase -line {^\.ends} $text]} { error "crossings: '$path' is cut short, with no .ends" }
    foreach port {PAD CORE VDD VSS} {
        if {[lsearch -exact $found $port] < 0} { error "crossings: '$path' has no port $port, only $found" }
    }
    return $found
}

# One line of a Magic extraction as the benches simulate it. Diode area
# and perimeter are divided by 1e12 and 1e6, because Magic writes them that
# much larger than the kit's diode model takes under its scale of 1e-6. A wire
# resistor is raised to 1 mOhm at least, as signoff does, because smaller
# ones leave ngspice short of convergence at the first time step.
proc crossings::line {text} {
    if {[string index $text 0] eq "+"} {
        error "crossings: continuation line '$text' is not read"
    }
    if {[regexp {^X\S+\s.*\ssky130_fd_pr__diode_\S+\s} $text]} {
        foreach {key scale} {area 1e12 perim 1e6} {
            if {![regexp "\\s$key=(\\S+)" $text -> value] || ![number $value]} {
                error "crossings: no numeric $key in '$text'"
            }
            set scaled [expr {$value / $scale}]
            if {$scaled < 0.01 || $scaled > 1e5} {
                error "crossings: $key=$value in '$text' is not in Magic's units"
            }
            regsub "\\s$key=\\S+" $text " $key=[format %.6g $scaled]" text
        }
    } elseif {[regexp {^(R\S+\s+\S+\s+\S+\s+)(\S+)(.*)$} $text -> head value tail]} {
        if {![number $value]} { error "crossings: resistor value '$value' in '$text' is not a number" }
        if {$value < 1e-3} { set text "${head}0.001$tail" }
    }
    return $text
}

# Pad subcircuit around a Magic extraction, named as the benches call it
proc crossings::wrap {flat target style} {
    set ports [ports $flat]
    set nodes {}
    foreach port $ports {
        lappend nodes [expr {$port in {PAD CORE VDD VSS} ? $port : "spare_$port"}]
    }
    set handle [open $flat]
    set text [read $handle]
    close $handle
    set handle [open $target w]
    puts $handle "* Generated by benches/study/crossings.tcl from $flat"
    puts $handle "* esd_pad, extracted by Magic in style $style, with wire resistance"
    puts $handle ".subckt esd_pad PAD CORE VDD VSS"
    puts $handle "Xflat $nodes flat"
    puts $handle ".ends esd_pad"
    foreach line [split $text \n] {
        puts $handle [line $line]
    }
    close $handle
}

# Whether a word is a finite decimal number
proc crossings::number {word} {
    return [regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $word]
}

# One number that a report prints as "name = value"
proc crossings::figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*$" $text]
    if {![llength $values]} { error "crossings: no '$name = ' line" }
    if {[llength $values] != 2} { error "crossings: more than one '$name = ' line" }
    set value [lindex $values 1]
    if {![number $value]} { error "crossings: '$name' is '$value', not a number" }
    return $value
}

# Delivered peak currents of a run log, one for each rise
proc crossings::currents {text rises} {
    set values {}
    foreach {line value} [regexp -all -inline -line {^ipeak = (\S*)\s*$} $text] {
        if {![number $value]} { error "crossings: ipeak is '$value', not a number" }
        lappend values $value
    }
    if {[llength $values] != $rises} {
        error "crossings: [llength $values] ipeak lines, not one for each of $rises rises"
    }
    return $values
}

# Verdict of a run against the rows: pass or a list of misses
proc crossings::judge {vcore currents} {
    variable vcore_max
    variable ipeak_min
    variable ipeak_max
    set misses {}
    if {$vcore > $vcore_max} { lappend misses "vcore $vcore V above $vcore_max V" }
    foreach current $currents {
        if {$current < $ipeak_min || $current > $ipeak_max} {
            lappend misses "ipeak $current A outside $ipeak_min to $ipeak_max A"
        }
    }
    return [expr {[llength $misses] ? $misses : "pass"}]
}

# Deck of one bench: its title, the header, the cells and the bench body
proc crossings::deck {bench header} {
    variable root
    set source [file join $root benches $bench.sp]
    if {![file readable $source]} { error "crossings: cannot read bench '$source'" }
    set handle [open $source]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    return [join [list [lindex $lines 0] $header ".include cells.spice" $body] \n]
}

# Run a command in a folder with a time-out and the given environment,
# its output to a log
proc crossings::run {folder log environment args} {
    variable timeout
    puts "  [file tail $folder]: $args"
    set words {}
    dict for {name value} $environment {
        set ::env($name) $value
        lappend words "$name='$value'"
    }
    set command [list timeout $timeout {*}$args]
    set handle [open [file join $folder $log.cmd] w]
    puts $handle "cd $folder && [concat [list env {*}$words] $command]"
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command > $log 2>@1} message]
    cd $here
    if {$failed} { error "crossings: '$args' failed in $folder: $message" }
}

# Extract the pad in one Magic style, wrapped as the esd_pad subcircuit
proc crossings::extract {style gds folder} {
    variable root
    variable pdk
    variable extracted
    set target [file join $folder cells.spice]
    if {[dict exists $extracted $target]} { return $target }
    file delete -force $folder
    file mkdir $folder
    run $folder extract.log [dict create STYLE $style GDS $gds] magic -dnull -noconsole \
        -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
        [file join $root benches study crossings_extract.tcl]
    set log [read [set handle [open [file join $folder extract.log]]]]
    close $handle
    if {![string match "*SCRIPT FINISHED*" $log] || [string match "*Error:*" $log]} {
        error "crossings: Magic failed in $folder, see extract.log"
    }
    if {[string first "Extraction style is now \"$style\"" $log] < 0} {
        error "crossings: Magic did not take style $style in $folder"
    }
    wrap [file join $folder flat.spice] $target $style
    dict set extracted $target $style
    return $target
}

# Run one bench at one crossing and return its figures
proc crossings::crossing {bench row out signoff gds} {
    variable root
    lassign $row name process res cap temp vdd netlist
    set folder [file join $out $bench $name]
    file delete -force $folder
    file mkdir $folder

    # place the netlist
    if {$netlist eq "signoff"} {
        set cells [file join $signoff $bench tt cells.spice]
        if {![file readable $cells]} { error "crossings: no signoff netlist '$cells'" }
    } else {
        set cells [extract $netlist $gds [file join $out extract [string map {() {} ( _ ) {}} $netlist]]]
    }
    file copy $cells [file join $folder cells.spice]

    # write the header, deck and ngspice settings
    set header [header $name $process $res $cap $temp $vdd]
    foreach {file text} [list header.spice $header run.sp [deck $bench $header] \
            .spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"] {
        set handle [open [file join $folder $file] w]
        puts $handle $text
        close $handle
    }

    # simulate and read the figures
    set start [clock seconds]
    run $folder run.log {} ngspice -b run.sp
    set seconds [expr {[clock seconds] - $start}]
    run $folder post.log [dict create SIGNOFF_DIR $folder] tclsh [file join $root benches zap_peak.tcl] 0.6e-6 zap_2ns.txt zap_10ns.txt
    set post [read [set handle [open [file join $folder post.log]]]]
    close $handle
    set log [read [set handle [open [file join $folder run.log]]]]
    close $handle
    set vcore [figure $post vcore]
    set currents [currents $log 2]
    return [dict create vcore $vcore currents $currents seconds $seconds verdict [judge $vcore $currents]]
}

# A figure with four decimals, or as it stands when it is not a number
proc crossings::decimals {value} {
    if {[number $value]} { return [format %.4f $value] }
    return $value
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -out [file join $crossings::root build study crossings] \
        -signoff [file join $crossings::root build signoff esd_pad spec] \
        -gds [file join $crossings::root build gds esd_pad.gds] -only {}]
    set benches {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || $index + 1 >= [llength $argv]} {
                puts stderr "crossings: unknown option or missing value at '$word'"
                exit 2
            }
            dict set options $word [lindex $argv [incr index]]
        } else {
            lappend benches $word
        }
    }
    if {![llength $benches]} {
        puts stderr "usage: tclsh benches/study/crossings.tcl ?-out DIR? ?-signoff DIR? ?-gds GDS? ?-only CROSSINGS? BENCH..."
        exit 2
    }
    foreach bench $benches {
        if {![regexp {^hbm_[a-z]+_1kv$} $bench]} {
            puts stderr "crossings: '$bench' is not a 1 kV HBM path bench, whose rows the runs are judged against"
            exit 2
        }
    }
    set names [lmap {name a b c d e f} $crossings::table {set name}]
    foreach name [dict get $options -only] {
        if {$name ni $names} {
            puts stderr "crossings: no crossing '$name'; the crossings are $names"
            exit 2
        }
    }
    set misses 0
    set rows {}
    if {[catch {
        foreach bench $benches {
            puts "bench $bench"
            foreach {name process res cap temp vdd netlist} $crossings::table {
                set only [dict get $options -only]
                if {[llength $only] && $name ni $only} { continue }
                set row [list $name $process $res $cap $temp $vdd $netlist]

                # A run that fails is a miss, and the others still run
                if {[catch {crossings::crossing $bench $row [dict get $options -out] \
                        [dict get $options -signoff] [dict get $options -gds]} result]} {
                    puts stderr $result
                    set result [dict create vcore - currents {- -} seconds 0 verdict [list "failed: $result"]]
                }
                set verdict [dict get $result verdict]
                if {$verdict ne "pass"} { incr misses }
                lassign [dict get $result currents] i2 i10
                set line [format "%-11s %-15s %-3s %-4s %-4s %4s %3s %-14s %9s %8s %8s %5d  %s" \
                    $bench $name $process $res $cap $temp $vdd $netlist [crossings::decimals [dict get $result vcore]] \
                    [crossings::decimals $i2] [crossings::decimals $i10] [dict get $result seconds] [join $verdict "; "]]
                puts $line
                lappend rows $line
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }

    # print the table
    puts ""
    puts [format "%-11s %-15s %-3s %-4s %-4s %4s %3s %-14s %9s %8s %8s %5s  %s" \
        bench crossing fet res cap temp vdd netlist vcore_V ipeak2_A ipeak10_A s verdict]
    puts [join $rows \n]
    exit [expr {$misses ? 1 : 0}]
}
