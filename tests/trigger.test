# Trigger sizing tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root calc trigger.tcl]
set cases [file join $root tests cases]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# Run the calculation as a script and keep its rows by name
proc script_run {args} {
    global root pdk
    exec env PDK_ROOT=$pdk [info nameofexecutable] [file join $root calc trigger.tcl] {*}$args 2>@1
}

proc table {output} {
    set rows [dict create]
    foreach line [lrange [split $output \n] 1 end] {
        if {![regexp {^(\w+)\s+(\S+)\s+(\S+)$} $line -> name value unit] || ![string is double -strict $value]} {
            error "trigger: unparsed line '$line'"
        }
        dict set rows $name $value
    }
    return $rows
}

test trigger-script-table {tclsh calc/trigger.tcl prints a table of numbers and exits 0} -body {
    puts "  running calc/trigger.tcl"
    set output [script_run]
    puts [join [lmap line [split $output \n] {string cat "  " $line}] \n]
    set ::trigger_rows [table $output]
    expr {[dict size $::trigger_rows] > 60}
} -result 1

# Hold each input at both ends of its range, and 1% of the range past them.
# limit_v at its least needs a lower supply and drop to stay above vdd.
set companions {limit_v {drop_v 0.0 vdd 1.8}}
dict for {name limit} $trigger::limits {
    lassign $limit default least greatest
    set step [expr {0.01 * ($greatest - $least)}]
    set extra [expr {[dict exists $companions $name] ? [dict get $companions $name] : {}}]
    foreach {end value} [list least $least greatest $greatest] {
        test trigger-input-$name-$end "input $name at its $end, $value, is taken" -body {
            dict get [trigger::inputs [list {*}$extra $name $value]] $name
        } -result $value
    }
    foreach {end value} [list least [expr {$least - $step}] greatest [expr {$greatest + $step}]] {
        test trigger-input-$name-past-$end "input $name past its $end, $value, fails" -body {
            trigger::inputs [list {*}$extra $name $value]
        } -returnCodes error -match glob -result "trigger: input $name = * is outside *"
    }
}

test trigger-input-limit-below-supply {a limit less the drop at or under vdd fails} -body {
    trigger::inputs {limit_v 4.3 drop_v 1.0}
} -returnCodes error -match glob -result {*limit_v less drop_v must exceed vdd*}

test trigger-input-no-value {an input without a value fails} -body {
    trigger::inputs {kv}
} -returnCodes error -match glob -result {*an input has no value*}

test trigger-input-garbled {an input that is not a number fails} -body {
    trigger::inputs {kv 1kV}
} -returnCodes error -match glob -result {*input kv is not a number: '1kV'*}

test trigger-input-unknown {an unknown input fails} -body {
    trigger::inputs {nokv 1}
} -returnCodes error -match glob -result {*unknown input 'nokv'*}

test trigger-input-missing {calculate fails on an input dict without kv} -body {
    set inputs [dict remove [trigger::inputs] kv]
    trigger::calculate $inputs [trigger::read_design [file join $root schematics rc_clamp.spice]] [trigger::read_kit]
} -returnCodes error -match glob -result {*missing input kv*}

test trigger-script-empty-value {the script exits 1 for kv= with no value} -body {
    set code [catch {script_run kv=} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*input kv is not a number*" $message]
} -result {1 1 1}

test trigger-script-no-equals {the script exits 1 for a word that is not name=value} -body {
    set code [catch {script_run kv} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*expected name=value*" $message]
} -result {1 1 1}

test trigger-script-past-limit {the script exits 1 for kv=2.01} -body {
    set code [catch {script_run kv=2.01} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*input kv = 2.01 is outside 0.5 to 2.0 kV*" $message]
} -result {1 1 1}

test trigger-script-check-fails {at 2 kV the 3.008 mm clamp is too narrow and the script exits 1} -body {
    set code [catch {script_run kv=2} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*clamp width 3.008 mm is under the 5.442 mm needed*" $message]
} -result {1 1 1}

test trigger-script-no-kit {the script exits 1 with a message when PDK_ROOT holds no kit} -body {
    set code [catch {exec env PDK_ROOT=/nokit [info nameofexecutable] [file join $root calc trigger.tcl]} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*cannot read*" $message]
} -result {1 1 1}

# Build a kit folder that links the kit's files, with one replaced by a case
proc case_kit {file replacement} {
    global pdk
    set kit [file join $pdk sky130A libs.tech combined]
    set folder [makeDirectory trigger_kit]
    file mkdir [file join $folder continuous] [file join $folder rescap]
    foreach name {continuous/models_resistors.spice continuous/models_capacitors.spice continuous/models_fet.spice
                  continuous/parameters_res_nom.spice continuous/parameters_res_low.spice continuous/parameters_res_high.spice
                  continuous/parameters_cap_nom.spice continuous/parameters_cap_low.spice continuous/parameters_cap_high.spice
                  continuous/parameters_fet_tt.spice continuous/models_global.spice
                  rescap/sky130_fd_pr__model__res.model.spice} {
        if {$name eq $file} {
            if {$replacement ne ""} { file copy $replacement [file join $folder $name] }
        } else {
            file link -symbolic [file join $folder $name] [file join $kit $name]
        }
    }
    return $folder
}

test trigger-kit-links {the linked kit reads as the kit itself} -body {
    expr {[trigger::read_kit [case_kit "" ""]] eq [trigger::read_kit]}
} -cleanup { removeDirectory trigger_kit } -result 1

foreach {name file replacement pattern} {
    resistors-missing  continuous/models_resistors.spice  ""                               {*cannot read*models_resistors.spice*}
    resistors-garbled  continuous/models_resistors.spice  trigger_resistors_garbled.spice  {*cannot parse weff of res_xhigh_po*}
    capacitors-garbled continuous/models_capacitors.spice trigger_capacitors_garbled.spice {*cannot parse the area of cap_mim_m3_1*}
    parameters-garbled continuous/parameters_res_nom.spice trigger_parameters_garbled.spice {*cannot parse sw_sky130_fd_pr__res_xhigh_po_rs*}
    parameters-missing continuous/parameters_cap_high.spice ""                              {*cannot read*parameters_cap_high.spice*}
    fet-garbled        continuous/models_fet.spice        trigger_fet_garbled.spice        {*cannot parse toxe of nfet_g5v0d10v5*}
    fet-bins           continuous/models_fet.spice        trigger_fet_bins.spice           {*bins of nfet_g5v0d10v5 * differ in toxe*}
    fet-junction       continuous/models_fet.spice        trigger_fet_junction_garbled.spice {*cannot parse cjs of nfet_g5v0d10v5*}
    fet-no-pfet        continuous/models_fet.spice        trigger_fet_no_pfet.spice        {*has no subcircuit sky130_fd_pr__pfet_g5v0d10v5*}
    fet-corner-missing continuous/parameters_fet_tt.spice ""                               {*cannot read*parameters_fet_tt.spice*}
    global-missing     continuous/models_global.spice     ""                               {*cannot read*models_global.spice*}
    wrapper-missing    rescap/sky130_fd_pr__model__res.model.spice ""                      {*cannot read*sky130_fd_pr__model__res.model.spice*}
} {
    test trigger-kit-$name "reading the kit with $file [expr {$replacement eq {} ? {missing} : "from $replacement"}] fails" -body {
        set source [expr {$replacement eq "" ? "" : [file join $cases $replacement]}]
        trigger::read_kit [case_kit $file $source]
    } -cleanup { removeDirectory trigger_kit } -returnCodes error -match glob -result $pattern
}

test trigger-schematic-garbled {a clamp width that is not a number fails} -body {
    trigger::read_design [file join $cases trigger_schematic_garbled.spice]
} -returnCodes error -match glob -result {*cannot parse line * w=twenty*}

test trigger-schematic-no-clamp {a schematic without XMCLAMP fails} -body {
    trigger::read_design [file join $cases trigger_schematic_no_clamp.spice]
} -returnCodes error -match glob -result {*has no instance XMCLAMP*}

test trigger-schematic-missing {a missing schematic fails} -body {
    trigger::read_design [file join $cases trigger_no_such.spice]
} -returnCodes error -match glob -result {*cannot read*}

# Compare with the figures of the extracted layout in spec/values.csv of
# `signoff run signoff/esd_pad.toml`, the worse of the 2 ns and 10 ns rise.
# The rail peak estimate is taken at ss, 85 C, and is held to both the tt
# and the ss_hot figure. The off-current is the row clamp_ioff_hot of
# `signoff run signoff/primitives.toml`, the same 3 mm clamp at ff_hot. The
# ideal-trigger peak, with GATE tied to VDD through 1 Ohm, comes from a
# schematic run at ss_hot made while the trigger was sized; its deck is not
# in the tree.
foreach {name row bench factor} {
    rail-peak-tt       rail_peak_ss_hot   3.478  1.25
    rail-peak-ss-hot   rail_peak_ss_hot   3.818  1.25
    rail-peak-ideal    rail_peak_ss_hot   3.72   1.1
    hold-tt            hold_nom           1.610  1.25
    hold-shortest      hold_low           1.275  1.25
    hold-longest       hold_high          2.086  1.25
    ioff-ff-hot        clamp_ioff_ff_hot  18.95  1.5
} {
    test trigger-bench-$name "$row within a factor of $factor of the extracted layout's figure $bench" -body {
        set value [dict get $trigger_rows $row]
        puts [format "  %s: calculated %.3f, extracted layout %.3f, ratio %.2f" $row $value $bench [expr {$value / $bench}]]
        trigger::agrees $value $bench $factor
    } -result 1
}

# Extract rc_clamp from build/gds/rc_clamp.gds, once for this file, from the
# repository root
set clamp_netlist [file join $root build extracted rc_clamp.spice]
set clamp_extraction ""
proc extract_layout {} {
    global root clamp_extraction
    if {$clamp_extraction eq ""} {
        puts "  running signoff extract signoff/esd_pad.toml rc_clamp"
        set here [pwd]
        cd $root
        try {
            set clamp_extraction [list 0 [exec signoff extract signoff/esd_pad.toml rc_clamp 2>@1]]
        } on error message {
            set clamp_extraction [list 1 $message]
        } finally {
            cd $here
        }
    }
    lassign $clamp_extraction code message
    if {$code} { error "trigger: signoff extract signoff/esd_pad.toml rc_clamp failed: $message" }
}

# Compare the ramp's supply current, wiring of the extracted netlist
# included, with the power-up peak of the extracted layout at tt
test trigger-bench-powerup-tt "powerup_peak with the extracted wiring within a factor of 1.5 of the extracted layout's 4.255 uA" -body {
    extract_layout
    set rows [table [script_run extracted=$clamp_netlist]]
    set value [dict get $rows powerup_peak]
    puts [format "  powerup_peak: calculated %.3f, extracted layout 4.255, ratio %.2f" $value [expr {$value / 4.255}]]
    puts [format "  wiring %.3f pF, junctions %.3f uA, without wiring %.3f uA" \
        [dict get $rows wiring_rising] [dict get $rows ramp_current_junctions] [dict get $rows powerup_devices]]
    trigger::agrees $value 4.255 1.5
} -result 1

# Read the ramp's wiring from netlist cases
test trigger-wiring-case {wiring between rising and steady nets sums to 0.12 pF in either node order} -body {
    trigger::agrees [trigger::read_wiring [file join $cases trigger_wiring.spice]] 0.12e-12 1.001
} -result 1

test trigger-wiring-script {the script adds 0.12 pF of case wiring to the ramp's current} -body {
    set rows [table [script_run extracted=[file join $cases trigger_wiring.spice]]]
    list [trigger::agrees [dict get $rows wiring_rising] 0.12 1.001] \
         [trigger::agrees [dict get $rows ramp_current_wiring] [expr {0.12 * 0.33}] 1.001] \
         [trigger::agrees [expr {[dict get $rows powerup_peak] - [dict get $rows powerup_devices]}] [expr {0.12 * 0.33}] 1.001]
} -result {1 1 1}

test trigger-wiring-script-missing {the script exits 1 when the extracted netlist is missing} -body {
    set code [catch {script_run extracted=[file join $cases trigger_no_such.spice]} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*cannot read*" $message]
} -result {1 1 1}

test trigger-wiring-garbled {a wiring value in words fails} -body {
    trigger::read_wiring [file join $cases trigger_wiring_garbled.spice]
} -returnCodes error -match glob -result {*cannot parse line 4 *tenth_pF*}

test trigger-wiring-unknown-net {wiring to a net outside the cell's nets fails} -body {
    trigger::read_wiring [file join $cases trigger_wiring_unknown_net.spice]
} -returnCodes error -match glob -result {*unknown net 'a_120_40#'*}

test trigger-wiring-none {a netlist without wiring capacitors fails} -body {
    trigger::read_wiring [file join $cases trigger_extracted_one.spice]
} -returnCodes error -match glob -result {*holds no wiring capacitance*}

test trigger-powerup-without-wiring {the script prints no powerup_peak without an extracted netlist} -body {
    list [dict exists $trigger_rows powerup_peak] [dict exists $trigger_rows powerup_devices]
} -result {0 1}

# Sum the junction of the fet drains on one net of the extracted netlist
# from their ad and pd; the pd of Magic includes the gate edge
proc extracted_drains {path type net mos} {
    set total 0.0
    foreach line [split [trigger::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $words 0]] || [lindex $words 5] ne "sky130_fd_pr__${type}_g5v0d10v5"} { continue }
        set sizes [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=([0-9.eE+-]+)$} $word -> key value]} { error "trigger: cannot parse '$line'" }
            dict set sizes $key $value
        }
        foreach {node area perimeter} [list [lindex $words 1] ad pd [lindex $words 3] as ps] {
            if {![string equal -nocase $node $net]} { continue }
            set width [dict get $sizes w]
            set total [expr {$total + [trigger::junction $mos [dict get $sizes $area] \
                [expr {[dict get $sizes $perimeter] - $width}] $width]}]
        }
    }
    return $total
}

test trigger-extracted-junctions {clamp drain on VDD and XMP3 drain on GATE within 1% of the extracted ad and pd} -body {
    extract_layout
    set kit [trigger::read_kit]
    set results {}
    foreach {row type net part} {clamp_drain_junction nfet VDD mos p3_drain_junction pfet gate pmos} {
        set value [expr {[extracted_drains $clamp_netlist $type $net [dict get $kit $part]] * 1e12}]
        puts [format "  %s: calculated %.4f pF, extracted %.4f pF" $row [dict get $trigger_rows $row] $value]
        lappend results [trigger::agrees [dict get $trigger_rows $row] $value 1.01]
    }
    return $results
} -result {1 1}

# Check the comparison and the units of the printed rows
test trigger-agrees-factor-two {a doubled or halved value does not agree within 1.5} -body {
    list [trigger::agrees 2.0 1.0 1.5] [trigger::agrees 0.5 1.0 1.5] [trigger::agrees 1.4 1.0 1.5] [trigger::agrees 0.7 1.0 1.5]
} -result {0 0 1 1}

test trigger-agrees-sign {a swapped sign does not agree} -body {
    list [trigger::agrees -1.0 1.0 1.5] [trigger::agrees 1.0 -1.0 1.5] [trigger::agrees -1.0 -1.1 1.5] [trigger::agrees 0.0 1.0 1.5]
} -result {0 0 1 0}

test trigger-units-rc {rc in us is kOhm times pF over 1000 at every corner, and not twice that} -body {
    lmap corner {nom low high} {
        set product [expr {[dict get $trigger_rows rtrig_$corner] * [dict get $trigger_rows ctrig_$corner] * 1e-3}]
        list [trigger::agrees [dict get $trigger_rows rc_$corner] $product 1.001] \
             [trigger::agrees [dict get $trigger_rows rc_$corner] [expr {2 * $product}] 1.001]
    }
} -result {{1 0} {1 0} {1 0}}

test trigger-units-chain {peak, hold, lag and kick rows follow from the rows they rest on} -body {
    list [trigger::agrees [dict get $trigger_rows ipeak] [expr {1e3 / 1.5e3}] 1.001] \
         [trigger::agrees [dict get $trigger_rows hold_nom] [expr {[dict get $trigger_rows hold_factor] * [dict get $trigger_rows rc_nom]}] 1.001] \
         [trigger::agrees [dict get $trigger_rows ramp_lag_high] [expr {[dict get $trigger_rows rc_high] * [dict get $trigger_rows ramp_slope]}] 1.001] \
         [trigger::agrees [dict get $trigger_rows kick_tau] [expr {[dict get $trigger_rows rkick] * [dict get $trigger_rows ckick]}] 1.001] \
         [trigger::agrees [dict get $trigger_rows clamp_gate] [expr {[dict get $trigger_rows cox] * 3008 * 1e-3}] 1.001]
} -result {1 1 1 1 1}

# Pick the shortest RC whichever corner holds it
test trigger-shortest-either-order {the hold margin is the same with the low and high passives swapped} -body {
    set design [trigger::read_design [file join $root schematics rc_clamp.spice]]
    set kit [trigger::read_kit]
    set swapped $kit
    foreach part {res mim} {
        dict set swapped $part low [dict get $kit $part high]
        dict set swapped $part high [dict get $kit $part low]
    }
    set margins {}
    foreach set [list $kit $swapped] {
        lassign [trigger::calculate [trigger::inputs] $design $set] rows
        foreach row $rows { if {[lindex $row 0] eq "hold_margin"} { lappend margins [format %.6f [lindex $row 1]] } }
    }
    list [llength $margins] [expr {[lindex $margins 0] == [lindex $margins 1]}]
} -result {2 1}

# Run the kit's own models in ngspice, one thread, at each passive corner:
# 1 V across RTRIG, RKICK and a 2.85 um wide res_xhigh_po of both lengths,
# 1 MHz across CTRIG, CPK and a MIM square of twice CTRIG's side. At tt it
# also runs XMP3 at |VGS| = |VDS| = 3.3 V, the clamp's gate in inversion at
# the rail peak, the gate-drain capacitance of the clamp and of XMP3 with
# the gates off, and the clamp diode-connected at the network's current at
# the release. At ss, 85 C it runs the clamp at VGS = VDS = 4 V and
# diode-connected at 0.1 uA per square.
proc kit_figures {process passives temperature} {
    global pdk trigger_rows
    set kit [file join $pdk sky130A libs.tech combined]
    lassign [dict get {nom {nom nom typical typical} low {low low low low} high {high high high high}} $passives] res cap rescap capfile
    set folder [makeDirectory trigger_ngspice]
    set deck [file join $folder kit.sp]
    set handle [open $deck w]
    puts $handle "* Trigger passives on the kit's models
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_$process.spice
.include $kit/continuous/parameters_res_$res.spice
.include $kit/continuous/parameters_cap_$cap.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/rescap/res_${rescap}__cap_${capfile}.spice"
    if {$process in {tt ss}} { puts $handle ".include $kit/continuous/models_fet.spice" }
    puts $handle ".temp $temperature
Vr r 0 1
XRTRIG r rt 0 sky130_fd_pr__res_xhigh_po_0p69 l=634
Vrt rt 0 0
XRKICK r rk 0 sky130_fd_pr__res_xhigh_po_0p69 l=63.4
Vrk rk 0 0
XRLONG r rl 0 sky130_fd_pr__res_xhigh_po w=2.85 l=634
Vrl rl 0 0
XRSHORT r rs 0 sky130_fd_pr__res_xhigh_po w=2.85 l=63.4
Vrs rs 0 0
Vc c 0 dc 0 ac 1
XCTRIG c 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=1
Vcw cw 0 dc 0 ac 1
XCWIDE cw 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=1
Vcp cp 0 dc 0 ac 1
XCPK cp 0 sky130_fd_pr__cap_mim_m3_1 w=47.0 l=47.4 m=1"
    if {$process eq "tt"} {
        set vpeak [dict get $trigger_rows rail_peak_ss_hot]
        set release [expr {([dict get $trigger_rows release_network_v] - [dict get $trigger_rows vhold_v]) / 1.5e3}]
        puts $handle "Vs s 0 3.3
Vpd pd 0 0
XMP3 pd 0 s s sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=60
Vg g 0 dc $vpeak ac 1
XGATE 0 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1 m=128
Vo o 0 dc 0 ac 1
Vod od 0 0
XOVERLAP od o 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1 m=128
Vpo po 0 dc 0 ac 1
Vpod pod 0 0
XPOVERLAP pod po 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=60
Ih 0 h $release
XHOLD h h 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1 m=128"
    }
    if {$process eq "ss"} {
        puts $handle "Vn n 0 4
XON n n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1 m=128
It 0 t [expr {0.1e-6 * 23.5 * 128 / 1.0}]
XTHRESHOLD t t 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1 m=128"
    }
    puts $handle ".control
set num_threads=1
op
let rtrig = 1 / i(vrt)
let rkick = 1 / i(vrk)
let rlong = 1 / i(vrl)
let rshort = 1 / i(vrs)
print rtrig rkick rlong rshort"
    if {$process eq "tt"} { puts $handle "let xmp3 = i(vpd)\nlet vhold = v(h)\nprint xmp3 vhold" }
    if {$process eq "ss"} { puts $handle "let ion = -i(vn)\nlet vt = v(t)\nprint ion vt" }
    puts $handle "ac lin 1 1meg 1meg
let ctrig = -imag(i(vc)) / (2 * pi * 1e6)
let cwide = -imag(i(vcw)) / (2 * pi * 1e6)
let cpk = -imag(i(vcp)) / (2 * pi * 1e6)
print ctrig cwide cpk"
    if {$process eq "tt"} {
        puts $handle "let cgate = -imag(i(vg)) / (2 * pi * 1e6)
let cgd = imag(i(vod)) / (2 * pi * 1e6)
let p3cgd = imag(i(vpod)) / (2 * pi * 1e6)
print cgate cgd p3cgd"
    }
    puts $handle ".endc
.end"
    close $handle
    try {
        set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
    } finally {
        removeDirectory trigger_ngspice
    }
    set names {rtrig rkick rlong rshort ctrig cwide cpk}
    if {$process eq "tt"} { lappend names xmp3 vhold cgate cgd p3cgd }
    if {$process eq "ss"} { lappend names ion vt }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} { dict set result $name $value }
    }
    foreach name $names {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "trigger: ngspice printed no $name\n$output"
        }
    }
    return $result
}

# Run each corner's deck once for this file
proc kit_cached {passives} {
    global kit_cache
    if {![info exists kit_cache($passives)]} {
        lassign [dict get {nom {tt 27} low {ss 85} high {ff -40}} $passives] process temperature
        set kit_cache($passives) [kit_figures $process $passives $temperature]
    }
    return $kit_cache($passives)
}

foreach {passives process temperature} {nom tt 27 low ss 85 high ff -40} {
    test trigger-ngspice-$passives "RTRIG, RKICK and CTRIG within 3% of ngspice at $process, $passives passives" -body {
        set kit [kit_cached $passives]
        set results {}
        foreach {name row scale} [list rtrig rtrig_$passives 1e3 rkick rkick 1e3 ctrig ctrig_$passives 1e-12] {
            if {$name eq "rkick" && $passives ne "nom"} { continue }
            set value [expr {[dict get $trigger_rows $row] * $scale}]
            puts [format "  %s: calculated %.5g, ngspice %.5g" $row $value [dict get $kit $name]]
            lappend results [trigger::agrees $value [dict get $kit $name] 1.03]
        }
        if {$passives eq "nom"} {
            set current [expr {[dict get $trigger_rows xmp3_current] * 1e-3}]
            puts [format "  xmp3_current: input %.4g A, ngspice %.4g A" $current [dict get $kit xmp3]]
            lappend results [trigger::agrees $current [dict get $kit xmp3] 1.1]
        }
        return $results
    } -result [expr {$passives eq "nom" ? {1 1 1 1} : {1 1}}]
}

# Read the trigger resistor of an extracted netlist: the one res_xhigh_po
# device with a terminal on TRIG, its length and width in um
proc extracted_rtrig {path} {
    if {![file readable $path]} {
        error "trigger: cannot read '$path'; build the rc_clamp layout and extract it first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $words 0]]} { continue }
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__res_xhigh_po}]
        if {$model eq ""} { continue }
        set nodes [lrange $words 1 2]
        if {[lsearch -nocase -regexp $nodes {(^|/)trig$}] < 0} { continue }
        set sizes [dict create w [fixed_width $model]]
        foreach word $words {
            if {[regexp {^([wl])=([0-9.eE+-]+)u?$} $word -> key value]} { dict set sizes $key $value }
        }
        if {![dict exists $sizes l]} { error "trigger: no length on '$line' in '$path'" }
        lappend found $sizes
    }
    if {[llength $found] != 1} {
        error "trigger: '$path' holds [llength $found] res_xhigh_po devices on TRIG, not one"
    }
    lindex $found 0
}

# Width of a fixed-width res_xhigh_po cell, or none for the generic one
proc fixed_width {model} {
    if {[regexp {_(\d)p(\d\d)$} $model -> whole fraction]} { return $whole.$fraction }
    return ""
}

proc extracted_resistance {path} {
    set sizes [extracted_rtrig $path]
    if {[dict get $sizes w] eq ""} { error "trigger: no width on the TRIG resistor in '$path'" }
    trigger::resistance [dict get [trigger::read_kit] res nom] [dict get $sizes l] [dict get $sizes w]
}

test trigger-extracted-case {the resistor of a netlist case reads back as RTRIG} -body {
    set value [extracted_resistance [file join $cases trigger_extracted_one.spice]]
    trigger::agrees $value [expr {[dict get $trigger_rows rtrig_nom] * 1e3}] 1.001
} -result 1

test trigger-extracted-case-lower {net names in lower case, as Magic writes them, read the same} -body {
    set value [extracted_resistance [file join $cases trigger_extracted_lower.spice]]
    trigger::agrees $value [expr {[dict get $trigger_rows rtrig_nom] * 1e3}] 1.001
} -result 1

test trigger-extracted-case-no-trig {a netlist without a resistor on TRIG fails} -body {
    extracted_resistance [file join $cases trigger_extracted_no_trig.spice]
} -returnCodes error -match glob -result {*holds 0 res_xhigh_po devices on TRIG*}

test trigger-extracted-rtrig {RTRIG within 3% of the resistor extracted into build/extracted/rc_clamp.spice} -body {
    extract_layout
    set value [extracted_resistance $clamp_netlist]
    puts [format "  extracted %.4g Ohm, calculated %.4g Ohm" $value [expr {[dict get $trigger_rows rtrig_nom] * 1e3}]]
    trigger::agrees $value [expr {[dict get $trigger_rows rtrig_nom] * 1e3}] 1.03
} -result 1

# Read a figure of a bench deck or of the specification by pattern
proc bench_number {file pattern} {
    global root
    set path [file join $root $file]
    if {![regexp -line $pattern [trigger::read_text $path] -> value] || ![string is double -strict $value]} {
        error "trigger: cannot find $pattern in '$path'"
    }
    return $value
}

# Supply slope in V/us of benches/powerup.sp at the tt corner
proc bench_slope {} {
    set vdd [bench_number signoff/esd_pad.limits.toml {name = "tt"\nprocess = "tt"\nvdd = (\S+)}]
    set ramp [bench_number benches/powerup.sp {^Vdd vdd 0 pwl\(0 0 (\S+)u \{vdd\}\)}]
    expr {$vdd / $ramp}
}

# Take the inputs from the benches' decks and the specification. The
# off-current per mm is the row clamp_ioff_hot of `signoff run
# signoff/primitives.toml`, 18.95 nA on the 3.008 mm clamp at ff_hot.
test trigger-inputs-benches {the inputs are those of the HBM and power-up benches and the specification} -body {
    set rail [bench_number benches/rc_clamp_hbm.sp {^Crail rail 0 (\S+)p$}]
    set level [bench_number benches/rc_clamp_hbm.sp {^\.param kv=(\S+) }]
    set core [bench_number signoff/esd_pad.limits.toml {figure = "hbm_ps_1kv.vcore"\nmax = (\S+)}]
    set clamp [bench_number signoff/esd_pad.toml {figure = "rc_clamp_hbm.vpeak_1kv"\nmax = (\S+)}]
    set edges [regexp -inline {foreach edge (\S+) (\S+)} [trigger::read_text [file join $root benches rc_clamp_hbm.sp]]]
    set vdd [bench_number signoff/esd_pad.limits.toml {name = "tt"\nprocess = "tt"\nvdd = (\S+)}]
    set ramp [bench_number benches/powerup.sp {^Vdd vdd 0 pwl\(0 0 (\S+)u \{vdd\}\)}]
    set pairs [list kv $level limit_v $core cload_pf $rail rise_fast_ns [lindex $edges 1] rise_slow_ns [lindex $edges 2] \
        vdd $vdd ramp_us $ramp]
    set results [lmap {row value} $pairs { trigger::agrees [dict get $trigger_rows $row] $value 1.001 }]
    lappend results [trigger::agrees [expr {[dict get $trigger_rows limit_v] - [dict get $trigger_rows drop_v]}] $clamp 1.001]
    lappend results [trigger::agrees [dict get $trigger_rows ioff_na_per_mm] [expr {18.95 / 3.008}] 1.5]
} -result {1 1 1 1 1 1 1 1 1}

test trigger-inputs-ngspice {ion at ss, 85 C and the pfet's current per um at tt within 10%, vt as the gate at 0.1 uA per square and vhold as the clamp at the release current within 25% of ngspice} -body {
    set slow [kit_cached low]
    set typical [kit_cached nom]
    set ion [expr {[dict get $slow ion] / 3.008}]
    puts [format "  ion %.4f A/mm, vt %.3f V, vhold %.3f V in ngspice" $ion [dict get $slow vt] [dict get $typical vhold]]
    list [trigger::agrees [dict get $trigger_rows ion_a_per_mm] $ion 1.1] \
         [trigger::agrees [dict get $trigger_rows vt] [dict get $slow vt] 1.25] \
         [trigger::agrees [dict get $trigger_rows vhold_v] [dict get $typical vhold] 1.25] \
         [trigger::agrees [dict get $trigger_rows clamp_width_needed] [expr {[dict get $trigger_rows ipeak] / $ion}] 1.1] \
         [trigger::agrees [dict get $trigger_rows pfet_ma_per_um] [expr {[dict get $typical xmp3] / 1200 * 1e3}] 1.1]
} -result {1 1 1 1 1}

# Solve sheet resistance and effective width from the two widths, and MIM
# density and widening from the two squares, each difference in ngspice
test trigger-ngspice-sheets {rsheet, effective width, MIM density and widening within 1% of ngspice at every corner} -body {
    lmap corner {nom low high} {
        set kit [kit_cached $corner]
        set narrow [expr {([dict get $kit rtrig] - [dict get $kit rkick]) / (634 - 63.4)}]
        set wide [expr {([dict get $kit rlong] - [dict get $kit rshort]) / (634 - 63.4)}]
        set sheet [expr {(2.85 - 0.69) / (1.0 / $wide - 1.0 / $narrow)}]
        set root_ca [expr {(sqrt([dict get $kit cwide]) - sqrt([dict get $kit ctrig])) / 15.8}]
        set widening [expr {sqrt([dict get $kit ctrig]) / $root_ca - 15.8}]
        set density [expr {$root_ca * $root_ca * 1e15}]
        puts [format "  %s: %.1f Ohm/sq, %.4f um wide, %.4f fF/um2, %.4f um widening" $corner $sheet [expr {$sheet / $narrow}] $density $widening]
        set results [list [trigger::agrees [dict get $trigger_rows rsheet_$corner] $sheet 1.01] \
            [trigger::agrees [dict get $trigger_rows mim_density_$corner] $density 1.01] \
            [trigger::agrees [dict get $trigger_rows mim_widening_$corner] $widening 1.01]]
        if {$corner eq "nom"} {
            set area [expr {$density * 15.8 * 15.8 * 1e-3}]
            lappend results [trigger::agrees [dict get $trigger_rows rtrig_width_effective] [expr {$sheet / $narrow}] 1.01] \
                [trigger::agrees [dict get $trigger_rows ctrig_area_part] $area 1.01] \
                [trigger::agrees [dict get $trigger_rows ctrig_edge_part] [expr {[dict get $kit ctrig] * 1e12 - $area}] 1.05]
        }
        set results
    }
} -result {{1 1 1 1 1 1} {1 1 1} {1 1 1}}

test trigger-ngspice-ramp {ramp currents of CPK, CTRIG and CKICK, the lags and the kick's level on the ramp within 3% of ngspice C and R times the bench's slope} -body {
    set slope [bench_slope]
    set kit [kit_cached nom]
    set results [list [trigger::agrees [dict get $trigger_rows ramp_slope] $slope 1.001] \
        [trigger::agrees [dict get $trigger_rows ckick] [expr {[dict get $kit ctrig] * 1e12}] 1.03] \
        [trigger::agrees [dict get $trigger_rows kick_ramp] [expr {[dict get $kit rkick] * [dict get $kit ctrig] * $slope * 1e6}] 1.03]]
    foreach {row name} {ramp_current_cpk cpk ramp_current_ctrig ctrig ramp_current_ckick ctrig} {
        lappend results [trigger::agrees [dict get $trigger_rows $row] [expr {[dict get $kit $name] * $slope * 1e12}] 1.03]
    }
    foreach corner {nom low high} {
        set kit [kit_cached $corner]
        lappend results [trigger::agrees [dict get $trigger_rows ramp_lag_$corner] [expr {[dict get $kit rtrig] * [dict get $kit ctrig] * $slope * 1e6}] 1.03]
    }
    return $results
} -result {1 1 1 1 1 1 1 1 1}

test trigger-ngspice-gate {cox, clamp gate and overlaps within 15% of ngspice, and their ramp currents at the bench's slope} -body {
    set kit [kit_cached nom]
    set slope [bench_slope]
    set cgate [expr {[dict get $kit cgate] * 1e12}]
    puts [format "  gate %.3f pF, clamp overlap %.3f pF, XMP3 overlap %.4f pF in ngspice" $cgate [expr {[dict get $kit cgd] * 1e12}] [expr {[dict get $kit p3cgd] * 1e12}]]
    list [trigger::agrees [dict get $trigger_rows clamp_gate] $cgate 1.15] \
         [trigger::agrees [dict get $trigger_rows cox] [expr {$cgate / 3008 * 1e3}] 1.15] \
         [trigger::agrees [dict get $trigger_rows clamp_gate_drain] [expr {[dict get $kit cgd] * 1e12}] 1.15] \
         [trigger::agrees [dict get $trigger_rows ramp_current_cgd] [expr {[dict get $kit cgd] * $slope * 1e12}] 1.15] \
         [trigger::agrees [dict get $trigger_rows ramp_current_p3_cgd] [expr {[dict get $kit p3cgd] * $slope * 1e12}] 1.15]
} -result {1 1 1 1 1}

# Time the gate as the charge of the ngspice gate at the rail peak over
# ngspice's XMP3 current. The peak is the extracted layout's 3.818 V at
# ss_hot in spec/values.csv of `signoff run signoff/esd_pad.toml`.
test trigger-gate-delay {gate_delay within 15% of the ngspice gate's C V / I at the 3.818 V rail peak} -body {
    set kit [kit_cached nom]
    set delay [expr {[dict get $kit cgate] * 3.818 / [dict get $kit xmp3] * 1e9}]
    puts [format "  gate_delay: calculated %.4f ns, hand %.4f ns" [dict get $trigger_rows gate_delay] $delay]
    trigger::agrees [dict get $trigger_rows gate_delay] $delay 1.15
} -result 1

# Release when the charge left on the 100 pF, shared with the 10 pF rail at
# the hold voltage, lifts the rail exactly to the limit less the drop
test trigger-release-charge {the release voltage shares its charge with the rail to limit_v less drop_v} -body {
    set network [bench_number benches/hbm_network.sp {^Chbm top mid (\S+)p$}]
    set rail [dict get $trigger_rows cload_pf]
    set shared [expr {([dict get $trigger_rows release_network_v] * $network + $rail * [dict get $trigger_rows vhold_v]) / ($network + $rail)}]
    trigger::agrees $shared [bench_number signoff/esd_pad.toml {figure = "rc_clamp_hbm.vpeak_1kv"\nmax = (\S+)}] 1.01
} -result 1

test trigger-hold-relations {the hold factor charges an RC to upper_fraction, and the margin is the shortest hold less the release time} -body {
    set shortest [expr {min([dict get $trigger_rows hold_nom], [dict get $trigger_rows hold_low], [dict get $trigger_rows hold_high])}]
    list [trigger::agrees [expr {1.0 - exp(-[dict get $trigger_rows hold_factor])}] [dict get $trigger_rows upper_fraction] 1.001] \
         [trigger::agrees [dict get $trigger_rows hold_margin] [expr {$shortest - [dict get $trigger_rows release_time]}] 1.01]
} -result {1 1}

# Run the bench network and a first-order network of the same peak and 10%
# to 90% rise (L/R = rise / ln 9) in ngspice: each into the bare 10 pF rail
# and, the first-order one, into the rail with the clamp gate, and the bench
# network into a rail held at vhold_v
proc network_figures {} {
    global root trigger_rows
    set gate [dict get $trigger_rows clamp_gate]
    set inductance [expr {1.5e3 * [dict get $trigger_rows rise_fast_ns] * 1e-9 / log(9.0)}]
    set release [dict get $trigger_rows release_network_v]
    set hold [dict get $trigger_rows vhold_v]
    set folder [makeDirectory trigger_network]
    set deck [file join $folder network.sp]
    set handle [open $deck w]
    puts $handle "* HBM networks into the rail
.include [file join $root benches hbm_network.sp]
XBENCH bare 0 hbm_network kv=1 rise=2
Cbare bare 0 10p
XHELD held 0 hbm_network kv=1 rise=2
Vheld held 0 $hold
Vfirst top 0 pwl(0 0 10p 1000)
Cfirst top mid 100p
Rfirst mid coil 1.5k
Lfirst coil first $inductance
Crail first 0 10p
Vloaded topl 0 pwl(0 0 10p 1000)
Cloaded topl midl 100p
Rloaded midl coill 1.5k
Lloaded coill loaded $inductance
Cload loaded 0 [expr {10.0 + $gate}]p
.control
set num_threads=1
tran 0.01n 1u 0 0.01n
meas tran bench_half find v(bare) at=0.5n
meas tran bench_limit when v(bare)=5.5 rise=1
meas tran first_half find v(first) at=0.5n
meas tran first_limit when v(first)=5.5 rise=1
meas tran loaded_half find v(loaded) at=0.5n
meas tran held_peak max i(vheld)
meas tran release when v(xheld.mid)=$release fall=1
.endc
.end"
    close $handle
    try {
        set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
    } finally {
        removeDirectory trigger_network
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} { dict set result $name $value }
    }
    foreach name {bench_half bench_limit first_half first_limit loaded_half held_peak release} {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "trigger: ngspice printed no $name\n$output"
        }
    }
    return $result
}

# Run the networks once for this file
set network_run ""
proc network_cached {} {
    global network_run
    if {$network_run eq ""} { set network_run [network_figures] }
    return $network_run
}

test trigger-network-first-order {charge, slew, time to the limit and gate current within 3% of a first-order network in ngspice} -body {
    set figures [network_cached]
    set half [dict get $figures first_half]
    set loaded [expr {[dict get $trigger_rows clamp_gate] * 1e-12 * [dict get $figures loaded_half] / 0.5e-9}]
    puts [format "  first-order network: %.2f V at 0.5 ns, %.4f ns to 5.5 V, gate current %.2f mA" $half [expr {[dict get $figures first_limit] * 1e9}] [expr {$loaded * 1e3}]]
    list [trigger::agrees [dict get $trigger_rows rail_charge_first_0p5ns] [expr {10.0 * $half}] 1.03] \
         [trigger::agrees [dict get $trigger_rows rail_slew_bare] [expr {$half / 0.5}] 1.03] \
         [trigger::agrees [dict get $trigger_rows rail_bare_time_to_limit] [expr {[dict get $figures first_limit] * 1e9}] 1.03] \
         [trigger::agrees [dict get $trigger_rows gate_current_needed] [expr {$loaded * 1e3}] 1.03]
} -result {1 1 1 1}

# The bench network rises in second order and brings less charge early, so
# the estimate must lie on the safe side of it
test trigger-network-bench {the bench network lifts the bare rail later than the estimate, and it peaks and releases within 5% of the estimate} -body {
    set figures [network_cached]
    set limit [expr {[dict get $figures bench_limit] * 1e9}]
    set release [expr {[dict get $figures release] * 1e6}]
    puts [format "  bench network: %.2f V at 0.5 ns, %.4f ns to 5.5 V, peak %.4f A, release %.4f us" \
        [dict get $figures bench_half] $limit [dict get $figures held_peak] $release]
    list [expr {[dict get $trigger_rows rail_bare_time_to_limit] < $limit && $limit < 3.0 * [dict get $trigger_rows rail_bare_time_to_limit]}] \
         [expr {[dict get $trigger_rows rail_charge_first_0p5ns] > 10.0 * [dict get $figures bench_half]}] \
         [trigger::agrees [dict get $trigger_rows ipeak] [dict get $figures held_peak] 1.05] \
         [trigger::agrees [dict get $trigger_rows release_time] $release 1.05]
} -result {1 1 1 1}

# Follow K through CKICK from a linear edge up to the rail peak, with RKICK
# and XMNK's gate in parallel: tau' = RKICK (CKICK + gate), the level
# tau' CKICK / (CKICK + gate) VPK / T (1 - exp(-T / tau')) at the end of the
# edge, then the decay. The calculation leaves the gate out of the decay, so
# its time above vt is about 20% short.
test trigger-kick-edges {kick levels within 2% and times above vt within 35% of the closed form} -body {
    set resistance [expr {[dict get $trigger_rows rkick] * 1e3}]
    set kick [expr {[dict get $trigger_rows ckick] * 1e-12}]
    set gate [expr {[dict get $trigger_rows cox] * 1e-15 * 80 * 0.5}]
    set vpeak [dict get $trigger_rows rail_peak_ss_hot]
    set vt [dict get $trigger_rows vt]
    set tau [expr {$resistance * ($kick + $gate)}]
    set results {}
    foreach {name edge} {fast 2e-9 slow 10e-9} {
        set drive [expr {$vpeak / $edge * $resistance * $kick}]
        set level [expr {$drive * (1.0 - exp(-$edge / $tau))}]
        set above [expr {$edge + $tau * log($level / $vt) + $tau * log(1.0 - $vt / $drive)}]
        puts [format "  kick_edge_%s: calculated %.4f V, hand %.4f V; kick_on_%s: calculated %.2f ns, hand %.2f ns" \
            $name [dict get $trigger_rows kick_edge_$name] $level $name [dict get $trigger_rows kick_on_$name] [expr {$above * 1e9}]]
        lappend results [trigger::agrees [dict get $trigger_rows kick_edge_$name] $level 1.02] \
            [trigger::agrees [dict get $trigger_rows kick_on_$name] [expr {$above * 1e9}] 1.35]
        dict set ::kick_hand $name [expr {$tau * log($level / $vt)}]
    }
    return $results
} -result {1 1 1 1}

# The two times above vt differ by a few percent, far less than the 35%
# that the script may stray, so hold their order to catch a swapped edge.
# The script counts the time from the end of the edge, so the closed form's
# time is taken from there too.
test trigger-kick-order {after the edge the kick stays above vt longer on the fast edge than on the slow one, as in the closed form} -body {
    list [expr {[dict get $trigger_rows kick_on_fast] > [dict get $trigger_rows kick_on_slow]}] \
        [expr {[dict get $::kick_hand fast] > [dict get $::kick_hand slow]}]
} -result {1 1}

# Read every terminal of the fets of one type on one net of the extracted
# netlist: width, length and the terminal's area and perimeter
proc extracted_terminals {path type net} {
    set found {}
    foreach line [split [trigger::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $words 0]] || [lindex $words 5] ne "sky130_fd_pr__${type}_g5v0d10v5"} { continue }
        set sizes [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=([0-9.eE+-]+)$} $word -> key value]} { error "trigger: cannot parse '$line'" }
            dict set sizes $key $value
        }
        foreach {node area perimeter} [list [lindex $words 1] ad pd [lindex $words 3] as ps] {
            if {[string equal -nocase $node $net]} {
                lappend found [dict create gate [lindex $words 2] w [dict get $sizes w] l [dict get $sizes l] \
                    area [dict get $sizes $area] perimeter [dict get $sizes $perimeter]]
            }
        }
    }
    if {[llength $found] == 0} { error "trigger: '$path' has no $type terminal on $net" }
    return $found
}

test trigger-extracted-sizes {clamp width, length and drain, and RTRIG's length, width and squares within 1% of the extracted netlist} -body {
    extract_layout
    set clamp {}
    foreach device [extracted_terminals $clamp_netlist nfet VDD] {
        if {[string equal -nocase [dict get $device gate] gate]} { lappend clamp $device }
    }
    set width [tcl::mathop::+ {*}[lmap device $clamp {dict get $device w}]]
    set area [tcl::mathop::+ {*}[lmap device $clamp {dict get $device area}]]
    set edge [expr {[tcl::mathop::+ {*}[lmap device $clamp {dict get $device perimeter}]] - $width}]
    set lengths [lsort -unique [lmap device $clamp {dict get $device l}]]
    set rtrig [extracted_rtrig $clamp_netlist]
    puts [format "  extracted clamp %.1f um wide, L %s um, drain %.2f um2 and %.2f um; RTRIG %s um by %s um" \
        $width $lengths $area $edge [dict get $rtrig l] [dict get $rtrig w]]
    list [trigger::agrees [dict get $trigger_rows clamp_width] [expr {$width / 1e3}] 1.01] \
         [expr {[llength $lengths] == 1 && [trigger::agrees [dict get $trigger_rows clamp_length] $lengths 1.01]}] \
         [trigger::agrees [dict get $trigger_rows clamp_drain_area] $area 1.01] \
         [trigger::agrees [dict get $trigger_rows clamp_drain_edge] $edge 1.01] \
         [trigger::agrees [dict get $trigger_rows rtrig_length] [dict get $rtrig l] 1.01] \
         [trigger::agrees [dict get $trigger_rows rtrig_width_drawn] [dict get $rtrig w] 1.01] \
         [trigger::agrees [dict get $trigger_rows rtrig_squares_drawn] [expr {[dict get $rtrig l] / [dict get $rtrig w]}] 1.01]
} -result {1 1 1 1 1 1 1}

# Measure the zero-bias drain junctions of the extracted fets in ngspice at
# tt: each group's drains on one AC source, its bodies on a 0 V source, and
# the gates in accumulation, so that no channel charge adds to the junction
proc junction_figures {path} {
    global pdk
    set kit [file join $pdk sky130A libs.tech combined]
    set lines {}
    set count 0
    foreach {group type net gate} {clamp nfet VDD -3 p3 pfet gate 3 n2 nfet n2 -3} {
        lappend lines "V$group $group 0 dc 0 ac 1" "V${group}b ${group}b 0 0" "V${group}g ${group}g 0 $gate"
        foreach device [extracted_terminals $path $type $net] {
            if {$group eq "clamp" && ![string equal -nocase [dict get $device gate] gate]} { continue }
            dict with device {
                lappend lines "X[incr count] $group ${group}g 0 ${group}b sky130_fd_pr__${type}_g5v0d10v5 w=$w l=$l ad=$area pd=$perimeter"
            }
        }
    }
    set folder [makeDirectory trigger_junctions]
    set deck [file join $folder junctions.sp]
    set handle [open $deck w]
    puts $handle "* Drain junctions of the extracted rail clamp
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_tt.spice
.include $kit/continuous/parameters_res_nom.spice
.include $kit/continuous/parameters_cap_nom.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
[join $lines \n]
.control
set num_threads=1
ac lin 1 1meg 1meg
let clamp = imag(i(vclampb)) / (2 * pi * 1e6)
let p3 = imag(i(vp3b)) / (2 * pi * 1e6)
let n2 = imag(i(vn2b)) / (2 * pi * 1e6)
print clamp p3 n2
.endc
.end"
    close $handle
    try {
        set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
    } finally {
        removeDirectory trigger_junctions
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(clamp|p3|n2) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    foreach name {clamp p3 n2} {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "trigger: ngspice printed no $name\n$output"
        }
    }
    return $result
}

test trigger-ramp-junctions {drain junctions within 5% of ngspice on the extracted drains, and their ramp current at the bench's slope} -body {
    extract_layout
    set junctions [junction_figures $clamp_netlist]
    set results {}
    foreach {row name} {clamp_drain_junction clamp p3_drain_junction p3 n2_junction n2} {
        set value [expr {[dict get $junctions $name] * 1e12}]
        puts [format "  %s: calculated %.4f pF, ngspice %.4f pF" $row [dict get $trigger_rows $row] $value]
        lappend results [trigger::agrees [dict get $trigger_rows $row] $value 1.05]
    }
    set total [tcl::mathop::+ {*}[dict values $junctions]]
    lappend results [trigger::agrees [dict get $trigger_rows ramp_current_junctions] [expr {$total * [bench_slope] * 1e12}] 1.1]
} -result {1 1 1 1}

test trigger-powerup-devices {powerup_devices is the sum of the ramp's device currents} -body {
    set sum 0.0
    foreach row {cpk ctrig ckick cgd p3_cgd junctions} { set sum [expr {$sum + [dict get $trigger_rows ramp_current_$row]}] }
    trigger::agrees [dict get $trigger_rows powerup_devices] $sum 1.01
} -result 1

cleanupTests
