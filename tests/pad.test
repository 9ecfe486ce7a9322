# Pad divider tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root calc pad.tcl]
set cases [file join $root tests cases]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set schematic [file join $root schematics esd_pad.spice]

# Run the calculation as a script; return its exit code, output and errors
proc pad_run {args} {
    global root pdk
    set code [catch {exec env PDK_ROOT=$pdk [info nameofexecutable] [file join $root calc pad.tcl] {*}$args} output options]
    set errors ""
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
        set lines [split $output \n]
        set errors [join [lsearch -all -inline $lines {pad: *}] \n]
        set output [join [lsearch -all -inline -not $lines {pad: *}] \n]
    }
    list $code $output $errors
}

# Split the printed rows and the divider table
proc pad_table {output} {
    set rows [dict create]
    set divider [dict create]
    set part rows
    foreach line [lrange [split $output \n] 1 end] {
        if {$line eq ""} { set part header; continue }
        if {$part eq "header"} { set part divider; continue }
        set words [regexp -all -inline {\S+} $line]
        if {$part eq "rows"} {
            lassign $words name value unit
            if {[llength $words] != 3 || ![string is double -strict $value]} { error "pad: unparsed line '$line'" }
            dict set rows $name $value
        } else {
            if {[llength $words] != 9} { error "pad: unparsed line '$line'" }
            foreach value [lrange $words 3 end] {
                if {![string is double -strict $value]} { error "pad: unparsed line '$line'" }
            }
            dict set divider [join [lrange $words 0 2] _] [lrange $words 3 end]
        }
    }
    list $rows $divider
}

test pad-script-table {tclsh calc/pad.tcl prints its rows and eight divider rows} -body {
    puts "  running calc/pad.tcl"
    lassign [pad_run] code output errors
    puts [join [lmap line [split $output \n] {string cat "  " $line}] \n]
    if {$errors ne ""} { puts "  $errors" }
    lassign [pad_table $output] ::pad_rows ::pad_divider
    list [expr {[dict size $::pad_rows] > 20}] [dict size $::pad_divider]
} -result {1 8}

# Hold each input at both ends of its range, and 1% of the range past them
dict for {name limit} $pad::limits {
    lassign $limit default least greatest
    set step [expr {0.01 * ($greatest - $least)}]
    foreach {end value} [list least $least greatest $greatest] {
        test pad-input-$name-$end "input $name at its $end, $value, is taken" -body {
            dict get [pad::inputs [list $name $value]] $name
        } -result $value
    }
    foreach {end value} [list least [expr {$least - $step}] greatest [expr {$greatest + $step}]] {
        test pad-input-$name-past-$end "input $name past its $end, $value, fails" -body {
            pad::inputs [list $name $value]
        } -returnCodes error -match glob -result "pad: input $name = * is outside *"
    }
}

test pad-input-no-value {an input without a value fails} -body {
    pad::inputs {rail_1kv_v}
} -returnCodes error -match glob -result {*an input has no value*}

test pad-input-garbled {an input that is not a number fails} -body {
    pad::inputs {rail_1kv_v 3.5V}
} -returnCodes error -match glob -result {*input rail_1kv_v is not a number: '3.5V'*}

test pad-input-unknown {an unknown input fails} -body {
    pad::inputs {norail_v 1}
} -returnCodes error -match glob -result {*unknown input 'norail_v'*}

test pad-input-missing {calculate fails on an input dict without wiring_ohm} -body {
    pad::calculate [dict remove [pad::inputs] wiring_ohm] [pad::read_design $schematic] [pad::read_kit]
} -returnCodes error -match glob -result {*missing input wiring_ohm*}

test pad-script-past-limit {the script exits 1 for wiring_ohm=5.05} -body {
    lassign [pad_run wiring_ohm=5.05] code output errors
    list $code [string match "*input wiring_ohm = 5.05 is outside 0.0 to 5.0 Ohm*" $errors]
} -result {1 1}

test pad-script-no-equals {the script exits 1 for a word that is not name=value} -body {
    lassign [pad_run wiring_ohm] code output errors
    list $code [string match "*expected name=value*" $errors]
} -result {1 1}

test pad-script-no-kit {the script exits 1 with a message when PDK_ROOT holds no kit} -body {
    set code [catch {exec env PDK_ROOT=/nokit [info nameofexecutable] [file join $root calc pad.tcl]} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*pad: cannot read*" $message]
} -result {1 1 1}

# Hold the second stage under a fifth of RSER at ss_hot, just inside and
# just past 89.417 Ohm, for each diode
set design [pad::read_design $schematic]
set kit [pad::read_kit]
foreach {name inside past} {
    well_ddn2_ohm 89.3 89.5
    well_dup2_ohm 89.3 89.5
} {
    test pad-fifth-$name "$name at $inside Ohm passes and at $past Ohm fails the fifth of RSER at ss_hot" -body {
        set result {}
        foreach value [list $inside $past] {
            set inputs [pad::inputs [list well_dup2_ohm 20.0 well_ddn2_ohm 20.0 $name $value]]
            lassign [pad::calculate $inputs $design $kit] rows divider failures
            lappend result [llength $failures]
        }
        return $result
    } -result {0 1}
}

test pad-fifth-card {the kit's card of a 14 um2 diode stays under a fifth of RSER at ss_hot} -body {
    lassign [pad::calculate [pad::inputs {well_dup2_ohm 20.0 well_ddn2_ohm 20.0}] $design $kit] rows divider failures
    return $failures
} -result {}

# The default inputs are the extracted second-stage resistances of calc/pad.tcl
test pad-fifth-ss-hot {the default inputs pass every check of calc/pad.tcl} -body {
    lassign [pad::calculate [pad::inputs] $design $kit] rows divider failures
    foreach failure $failures { puts "  $failure" }
    llength $failures
} -result 0

# Build a kit folder that links the kit's files, with one replaced by a case
proc pad_kit {file replacement} {
    global pdk
    set folder [makeDirectory pad_kit]
    set combined [file join $folder sky130A libs.tech combined]
    foreach name {continuous/models_diodes.spice continuous/models_resistors.spice
                  continuous/parameters_res_nom.spice continuous/parameters_res_low.spice
                  continuous/parameters_fet_tt.spice continuous/parameters_fet_ss.spice
                  rescap/sky130_fd_pr__model__res.model.spice
                  ../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_05v5.model.spice
                  ../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_05v5.model.spice} {
        set target [file normalize [file join $combined $name]]
        file mkdir [file dirname $target]
        if {$name eq $file} {
            if {$replacement ne ""} { file copy $replacement $target }
        } else {
            file link -symbolic $target [file normalize [file join $pdk sky130A libs.tech combined $name]]
        }
    }
    return $combined
}

test pad-kit-links {the linked kit reads as the kit itself} -body {
    expr {[pad::read_kit [pad_kit "" ""]] eq $kit}
} -cleanup { removeDirectory pad_kit } -result 1

foreach {name file replacement pattern} {
    diodes-missing     continuous/models_diodes.spice        ""                              {pad: cannot read*models_diodes.spice*}
    diodes-garbled     continuous/models_diodes.spice        pad_calc_diodes_garbled.spice   {pad: cannot parse js of sky130_fd_pr__diode_pw2nd_05v5*}
    diodes-no-pd2nw    continuous/models_diodes.spice        pad_calc_diodes_no_pd2nw.spice  {pad: * has no subcircuit sky130_fd_pr__diode_pd2nw_05v5}
    resistors-garbled  continuous/models_resistors.spice     pad_calc_resistors_garbled.spice {pad: cannot parse head_ps of res_high_po*}
    parameters-missing continuous/parameters_res_low.spice   ""                              {pad: cannot read*parameters_res_low.spice*}
    fet-missing        continuous/parameters_fet_ss.spice    ""                              {pad: cannot read*parameters_fet_ss.spice*}
    card-missing       ../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_05v5.model.spice "" {pad: cannot read*sky130_fd_pr__diode_pd2nw_05v5.model.spice*}
    card-garbled       ../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_05v5.model.spice pad_calc_card_garbled.spice {pad: cannot parse rs of sky130_fd_pr__diode_pw2nd_05v5*}
} {
    test pad-kit-$name "reading the kit with [file tail $file] [expr {$replacement eq {} ? {missing} : "from $replacement"}] fails" -body {
        set source [expr {$replacement eq "" ? "" : [file join $cases $replacement]}]
        pad::read_kit [pad_kit $file $source]
    } -cleanup { removeDirectory pad_kit } -returnCodes error -match glob -result $pattern
}

foreach {name file pattern} {
    missing  pad_calc_no_such.spice            {pad: cannot read*}
    garbled  pad_calc_schematic_garbled.spice  {pad: cannot parse line * area=fourteen*}
    no-ddn2  pad_calc_schematic_no_ddn2.spice  {pad: * has no instance XDDN2}
    xhigh    pad_calc_schematic_xhigh.spice    {pad: XRSER in * is not a sky130_fd_pr__res_high_po_5p73}
} {
    test pad-schematic-$name "reading the schematic $file fails" -body {
        pad::read_design [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

# Run the kit's models in ngspice, one thread, at ss_hot: each second-stage
# diode at 10 mA and RSER at 1 V
test pad-ngspice-ss-hot {forward drops and RSER within 0.5% of ngspice on signoff's model set at ss_hot} -body {
    puts "  running ngspice on the second-stage diodes and RSER at ss_hot"
    set combined [file join $pdk sky130A libs.tech combined]
    set folder [makeDirectory pad_ngspice]
    set lines [list "* Second stage at ss_hot" \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach name {parameters_fet_ss parameters_res_low parameters_cap_low models_global models_diodes models_resistors models_capacitors} {
        lappend lines ".include [file join $combined continuous $name.spice]"
    }
    lappend lines ".include [file join $combined rescap sky130_fd_pr__model__res.model.spice]" ".temp 85" \
        "X1 0 ddn2 sky130_fd_pr__diode_pw2nd_05v5 area=14 perim=57" "I1 ddn2 0 10m" \
        "X2 0 dup2 sky130_fd_pr__diode_pd2nw_05v5 area=14 perim=57" "I2 dup2 0 10m" \
        "X3 rser 0 0 sky130_fd_pr__res_high_po_5p73 l=7.7" "V3 rser 0 1" \
        ".control" "set num_threads=1" "op" "let resistance = 1/abs(i(v3))" \
        "print v(ddn2) v(dup2) resistance" ".endc" ".end"
    set deck [makeFile [join $lines \n] second_stage.sp $folder]
    set log [exec ngspice -b $deck 2>@1]
    set measured [dict create]
    foreach name {v(ddn2) v(dup2) resistance} {
        if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)" $log -> value]} { error "pad: ngspice printed no $name:\n$log" }
        dict set measured $name [expr {abs($value)}]
    }
    set results {}
    foreach {name model} {v(ddn2) sky130_fd_pr__diode_pw2nd_05v5 v(dup2) sky130_fd_pr__diode_pd2nw_05v5} {
        set diode [dict get $kit diode $model]
        set value [pad::forward $diode [pad::saturation $diode 14 57 85.0] 0.01 85.0]
        puts [format "  %s: calculated %.4f V, ngspice %.4f V" $name $value [dict get $measured $name]]
        lappend results [trigger::agrees $value [dict get $measured $name] 1.005]
    }
    set value [dict get $pad_rows rser_ss_hot]
    puts [format "  RSER: calculated %.2f Ohm, ngspice %.2f Ohm" $value [dict get $measured resistance]]
    lappend results [trigger::agrees $value [dict get $measured resistance] 1.005]
} -cleanup { removeDirectory pad_ngspice } -result {1 1 1}

# Hand check of the path figure at CORE against the bench: the clamp voltage,
# the rail wiring and one second-stage drop at the current through RSER,
# with the extraction's series resistances. The bench figures are the worse
# of the 2 ns and 10 ns rise of hbm_ps_1kv and hbm_nd_1kv at tt in the CI
# run of commit e61d6bc, on the "rc" extraction. The rail at the
# diodes is taken as the rc_clamp's own 3.48 V.
foreach {path bench} {ps 5.05 nd 5.52} {
    test pad-hand-$path-1kv-tt "[string toupper $path] at CORE, 1 kV, tt, within 15% of the bench's $bench V" -body {
        set value [lindex [dict get $pad_divider tt_${path}_1kv] 1]
        puts [format "  %s: calculated %.3f V, bench %.2f V, ratio %.3f" $path $value $bench [expr {$value / $bench}]]
        trigger::agrees $value $bench 1.15
    } -result 1
}

# Check the comparison and the divider's own balance
test pad-agrees-factor {values 16% off in either direction do not agree within 15%} -body {
    list [trigger::agrees 1.16 1.0 1.15] [trigger::agrees 0.86 1.0 1.15] [trigger::agrees 1.14 1.0 1.15] [trigger::agrees 0.88 1.0 1.15] [trigger::agrees -1.0 1.0 1.15]
} -result {0 0 1 1 0}

test pad-divider-balance {the second stage's current is the drop across RSER over RSER at every row} -body {
    set results {}
    dict for {key values} $pad_divider {
        lassign [split $key _] corner
        if {$corner eq "ss"} { set corner ss_hot }
        set rser [dict get $pad_rows rser_$corner]
        foreach {pad core current} $values {
            lappend results [expr {abs(($pad - $core) / $rser * 1e3 - $current) < 0.01}]
        }
    }
    lsort -unique $results
} -result 1

test pad-divider-swapped {swapping the well figures of DUP2 and DDN2 swaps their drops' share} -body {
    set inputs [pad::inputs {well_dup2_ohm 80.0 well_ddn2_ohm 20.0}]
    set swapped [pad::inputs {well_dup2_ohm 20.0 well_ddn2_ohm 80.0}]
    lassign [pad::calculate $inputs $design $kit] - first
    lassign [pad::calculate $swapped $design $kit] - second
    set ps [expr {[lindex $first 0 4] > [lindex $second 0 4]}]
    set nd [expr {[lindex $first 1 4] < [lindex $second 1 4]}]
    list $ps $nd
} -result {1 1}

cleanupTests
