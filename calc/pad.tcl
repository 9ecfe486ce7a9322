#!/usr/bin/env tclsh
# Divider of CORE in the protected pad

namespace eval pad {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Inputs: default, least, greatest, unit, meaning. The 1 kV rail is the
    # tt figure of the rc_clamp datasheet (extracted layout). Its only 2 kV
    # figure is the ss_hot peak, so the 2 kV rail is that. Each series
    # resistance is the port resistance of the pad's "rc" extraction
    # (build/extracted/esd_pad.spice of `signoff extract
    # signoff/esd_pad.toml esd_pad`), read by a one-off solve of its resistor
    # network, which is not kept in the tree, from the diode's terminals to
    # PAD or CORE and to the clamp's drains or sources. It therefore holds
    # the rail wiring, and wiring_ohm stays at 0 for that extraction. DUP2
    # is two fingers of 0.5 um by 14 um: drawn as one finger of 28 um, Magic
    # gave it 88.5 Ohm of well to its ring.
    variable limits {
        rail_1kv_v   {3.48   1.0   10.0   V    "clamp voltage at the 1 kV peak"}
        rail_2kv_v   {5.79   1.0   10.0   V    "clamp voltage at the 2 kV peak"}
        wiring_ohm   {0.0    0.0   5.0    Ohm  "rail wiring between the clamp and the diodes"}
        well_dup_ohm {3.31   0.0   50.0   Ohm  "DUP series resistance in the extraction"}
        well_ddn_ohm {2.26   0.0   50.0   Ohm  "DDN series resistance in the extraction"}
        well_dup2_ohm {31.4  0.0   1000.0 Ohm  "DUP2 series resistance in the extraction"}
        well_ddn2_ohm {35.5  0.0   1000.0 Ohm  "DDN2 series resistance in the extraction"}
    }

    # HBM network of the standard
    variable hbm_r 1.5e3

    # Paths: primary diode, second-stage diode
    variable paths {ps {XDUP XDUP2} nd {XDDN XDDN2}}

    # Corners: fet parameters, passives, temperature in C
    variable corners {tt {tt nom 27.0} ss_hot {ss low 85.0}}

    # Diode model of each instance and its well input
    variable diodes {
        XDUP  {sky130_fd_pr__diode_pd2nw_05v5 well_dup_ohm}
        XDDN  {sky130_fd_pr__diode_pw2nd_05v5 well_ddn_ohm}
        XDUP2 {sky130_fd_pr__diode_pd2nw_05v5 well_dup2_ohm}
        XDDN2 {sky130_fd_pr__diode_pw2nd_05v5 well_ddn2_ohm}
    }

    # Boltzmann constant over the electron charge, in V/K
    variable k_over_q 8.617333262e-5
}

source [file join $pad::root calc trigger.tcl]

# Run a reader of calc/trigger.tcl and give its error this file's prefix
proc pad::shared {args} {
    if {[catch {{*}$args} result]} {
        error "pad: [regsub {^trigger: } $result {}]"
    }
    return $result
}

# Read the forward figures of one diode from signoff's model set, and the
# series resistance per area of the kit's own ngspice card
proc pad::read_diode {kit model} {
    set path [file join $kit continuous models_diodes.spice]
    set text [shared trigger::block [shared trigger::read_text $path] $model $path]
    set result [dict create]
    foreach name {js jsw n eg xti tref} {
        dict set result $name [shared trigger::number $text [trigger::pattern "^\\+\\s*$name\\s*=\\s*N\\s*$"] "$name of $model" $path]
    }
    set card [file join [file dirname [file dirname $kit]] libs.ref sky130_fd_pr spice $model.model.spice]
    dict set result rs_card [shared trigger::number [shared trigger::read_text $card] \
        [trigger::pattern {^\+\s*rs\s*=\s*N\M}] "rs of $model" $card]
    return $result
}

# Read the res_high_po model and its 5.73 um cell at one corner
proc pad::read_resistor {kit fet passives} {
    set path [file join $kit continuous models_resistors.spice]
    set text [shared trigger::read_text $path]
    set model [shared trigger::block $text sky130_fd_pr__res_high_po $path]
    set result [dict create]
    foreach {name expression} {
        body_dw   {rbody_dw\s*=\s*\{N\+sw_polycd\*N\}}
        head_ps   {rhead_ps\s*=\s*N}
        crowd_k   {weff\s*=\s*\{w\+rbody_dw-N\*max\(N-w,0\)\+2\*sw_polycd\}}
        dl        {leff\s*=\s*\{l\+N\}}
        head_w    {^rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{weff\+N\}\s+l\s*=\s*1\s*$}
        tnom      {tc2sky130_fd_pr__res_generic_pobody\}\s+tnom\s*=\s*N}
    } {
        dict set result $name [shared trigger::number $model [trigger::pattern $expression] "$name of res_high_po" $path]
    }

    # Read the two-number terms: body width with its polycd factor, crowding width
    if {![regexp -line [trigger::pattern {rbody_dw\s*=\s*\{N\+sw_polycd\*N\}}] $model -> body_dw polycd_factor]
        || ![regexp -line [trigger::pattern {weff\s*=\s*\{w\+rbody_dw-N\*max\(N-w,0\)}] $model -> - crowd_w]} {
        error "pad: cannot parse the width of res_high_po in '$path'"
    }
    dict set result polycd_factor $polycd_factor
    dict set result crowd_w $crowd_w
    if {![regexp -line {^rbody\s+rb\s+r1\s+rbody_model\s+w\s*=\s*\{weff\}\s+l\s*=\s*\{leff\}} $model]} {
        error "pad: cannot parse rbody of res_high_po in '$path'"
    }
    foreach name {tc1 tc2} {
        dict set result $name [shared trigger::number $text \
            [trigger::pattern "^\\.param\\s+${name}sky130_fd_pr__res_generic_pobody\\s*=\\s*N"] "$name of res_high_po" $path]
    }

    # Read the corner's sheet, head factor and poly width shift
    set file [file join $kit continuous parameters_res_$passives.spice]
    dict set result rsheet [shared trigger::corner_param $file sw_sky130_fd_pr__res_high_po_rs]
    dict set result head_factor [shared trigger::corner_param $file sw_poly_head_res]
    dict set result polycd [shared trigger::corner_param [file join $kit continuous parameters_fet_$fet.spice] sw_polycd]

    # Read the drawn width of the 5.73 um cell
    set path [file join $kit rescap sky130_fd_pr__model__res.model.spice]
    set cell [shared trigger::block [shared trigger::read_text $path] sky130_fd_pr__res_high_po_5p73 $path]
    dict set result drawn_w [shared trigger::number $cell [trigger::pattern {sky130_fd_pr__res_high_po\s.*\sw=N}] "the width of res_high_po_5p73" $path]
    return $result
}

# Read every kit figure that the calculation uses
proc pad::read_kit {{kit ""}} {
    variable corners
    variable diodes
    if {$kit eq ""} { set kit [trigger::kit] }
    set result [dict create]
    foreach model [lsort -unique [lmap {name entry} $diodes {lindex $entry 0}]] {
        dict set result diode $model [read_diode $kit $model]
    }
    dict for {corner entry} $corners {
        lassign $entry fet passives
        dict set result res $corner [read_resistor $kit $fet $passives]
    }
    return $result
}

# Sizes of the pad's second stage and primary pair from its schematic
proc pad::read_design {path} {
    variable diodes
    set netlist [shared trigger::read_netlist $path esd_pad]
    set result [dict create]
    dict for {name entry} $diodes {
        if {![dict exists $netlist $name]} { error "pad: '$path' has no instance $name" }
        if {[dict get $netlist $name model] ne [lindex $entry 0]} {
            error "pad: $name in '$path' is not a [lindex $entry 0]"
        }
        set parameters [dict get $netlist $name parameters]
        foreach key {area perim} {
            if {![dict exists $parameters $key]} { error "pad: instance $name in '$path' has no $key" }
        }
        set m [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        dict set result $name [dict create area [expr {[dict get $parameters area] * $m}] \
            perim [expr {[dict get $parameters perim] * $m}]]
    }
    if {![dict exists $netlist XRSER]} { error "pad: '$path' has no instance XRSER" }
    if {[dict get $netlist XRSER model] ne "sky130_fd_pr__res_high_po_5p73"} {
        error "pad: XRSER in '$path' is not a sky130_fd_pr__res_high_po_5p73"
    }
    if {![dict exists $netlist XRSER parameters l]} { error "pad: instance XRSER in '$path' has no l" }
    dict set result XRSER l [dict get $netlist XRSER parameters l]
    return $result
}

# Check inputs given as a dict over the defaults
proc pad::inputs {{given {}}} {
    variable limits
    if {[llength $given] % 2} { error "pad: an input has no value: $given" }
    set result [dict create]
    dict for {name limit} $limits { dict set result $name [lindex $limit 0] }
    dict for {name value} $given {
        if {![dict exists $limits $name]} { error "pad: unknown input '$name'" }
        if {![string is double -strict $value]} { error "pad: input $name is not a number: '$value'" }
        lassign [dict get $limits $name] default least greatest unit
        if {$value < $least || $value > $greatest} {
            error "pad: input $name = $value is outside $least to $greatest $unit"
        }
        dict set result $name $value
    }
    return $result
}

# Resistance in Ohm of a res_high_po of drawn length and width in um at a
# temperature in C. The model adds 2 * sw_polycd, a figure in metres, to a
# width in micrometres, so that term is left out. Only the body carries a
# temperature coefficient.
proc pad::resistance {res length width temperature} {
    dict with res {
        set weff [expr {$width + $body_dw + $polycd_factor * $polycd - $crowd_k * max($crowd_w - $width, 0.0)}]
        set delta [expr {$temperature - $tnom}]
        set body [expr {$rsheet * ($length + $dl) / $weff * (1.0 + $tc1 * $delta + $tc2 * $delta * $delta)}]
        set head [expr {$head_ps * $head_factor / ($weff + $head_w)}]
    }
    expr {$body + $head}
}

# Saturation current in A of a diode of area um2 and perimeter um at a
# temperature in C, scaled from the model's tref as ngspice does. ngspice
# scales the sidewall part with its own emission coefficient, which the
# model leaves at 1, while the forward law of both parts uses n.
proc pad::saturation {diode area perim temperature} {
    variable k_over_q
    dict with diode {
        set kelvin [expr {$temperature + 273.15}]
        set ratio [expr {$kelvin / ($tref + 273.15)}]
        set thermal [expr {$k_over_q * $kelvin}]
        set bottom [expr {exp(($ratio - 1.0) * $eg / ($n * $thermal) + $xti / $n * log($ratio))}]
        set side [expr {exp(($ratio - 1.0) * $eg / $thermal + $xti * log($ratio))}]
        expr {$js * $area * $bottom + $jsw * $perim * $side}
    }
}

# Forward voltage in V of a diode at a current in A
proc pad::forward {diode saturation current temperature} {
    variable k_over_q
    expr {[dict get $diode n] * $k_over_q * ($temperature + 273.15) * log($current / $saturation + 1.0)}
}

# Solve the divider: the network current splits into the primary diode and
# RSER, and the second stage's current is the drop across RSER over RSER.
# Returns V(PAD), V(CORE) and I2, both voltages taken from the return rail.
proc pad::divide {current rail primary second rser} {
    lassign $primary diode1 saturation1 resistance1
    lassign $second diode2 saturation2 resistance2
    set temperature [lindex $primary 3]
    set low 0.0
    set high $current
    for {set i 0} {$i < 100} {incr i} {
        set i2 [expr {($low + $high) / 2.0}]
        set pad [expr {$rail + [forward $diode1 $saturation1 [expr {$current - $i2}] $temperature] + ($current - $i2) * $resistance1}]
        set core [expr {$rail + [forward $diode2 $saturation2 $i2 $temperature] + $i2 * $resistance2}]
        if {($pad - $core) / $rser > $i2} { set low $i2 } else { set high $i2 }
    }
    list $pad $core $i2
}

# Compute every figure; returns name/value/unit rows, the divider rows and
# the failed checks
proc pad::calculate {inputs design kit} {
    variable limits
    variable hbm_r
    variable paths
    variable corners
    variable diodes
    foreach name [dict keys $limits] {
        if {![dict exists $inputs $name]} { error "pad: missing input $name" }
    }
    set rows {}
    set divider {}
    set failures {}

    dict for {corner entry} $corners {
        set temperature [lindex $entry 2]
        set res [dict get $kit res $corner]
        set rser [resistance $res [dict get $design XRSER l] [dict get $res drawn_w] $temperature]
        lappend rows [list rser_$corner $rser Ohm]

        # Size each diode: saturation, well and card resistance
        foreach {name entry} $diodes {
            lassign $entry model input
            set diode [dict get $kit diode $model]
            set area [dict get $design $name area]
            set saturation($name) [saturation $diode $area [dict get $design $name perim] $temperature]
            set series($name,well) [dict get $inputs $input]
            set series($name,card) [expr {[dict get $diode rs_card] / $area}]
            set short [string tolower [string range $name 1 end]]
            lappend rows [list ${short}_is_$corner $saturation($name) A]
            if {$corner eq "tt"} {
                lappend rows [list ${short}_area $area um2] [list ${short}_card $series($name,card) Ohm]
            }
        }

        # Hold each second-stage diode under a fifth of RSER at ss_hot
        if {$corner eq "ss_hot"} {
            lappend rows [list rser_fifth_ss_hot [expr {$rser / 5.0}] Ohm]
            foreach name {XDUP2 XDDN2} {
                foreach case {well card} {
                    if {$series($name,$case) >= $rser / 5.0} {
                        lappend failures [format "%s series resistance %.1f Ohm (%s) is not under a fifth of RSER, %.1f Ohm, at ss_hot" \
                            $name $series($name,$case) $case [expr {$rser / 5.0}]]
                    }
                }
            }
        }

        # Solve PS and ND at both levels for both resistance cases
        foreach kv {1 2} {
            set current [expr {$kv * 1e3 / $hbm_r}]
            set rail [expr {[dict get $inputs rail_${kv}kv_v] + $current * [dict get $inputs wiring_ohm]}]
            foreach {path pair} $paths {
                lassign $pair first second
                set row [list $corner $path ${kv}kv]
                foreach case {well card} {
                    set model1 [dict get $kit diode [lindex [dict get $diodes $first] 0]]
                    set model2 [dict get $kit diode [lindex [dict get $diodes $second] 0]]
                    lappend row {*}[divide $current $rail \
                        [list $model1 $saturation($first) $series($first,$case) $temperature] \
                        [list $model2 $saturation($second) $series($second,$case)] $rser]
                }
                lappend divider $row
            }
        }
    }
    return [list $rows $divider $failures]
}

# Print inputs, figures and the divider, and fail on a failed check
proc pad::report {given} {
    variable limits
    variable root
    set inputs [inputs $given]
    set design [read_design [file join $root schematics esd_pad.spice]]
    set kit [read_kit]
    lassign [calculate $inputs $design $kit] rows divider failures
    puts [format "%-20s %14s  %s" name value unit]
    dict for {name value} $inputs {
        puts [format "%-20s %14.6g  %s" $name $value [lindex [dict get $limits $name] 3]]
    }
    foreach row $rows {
        lassign $row name value unit
        puts [format "%-20s %14.6g  %s" $name $value $unit]
    }
    puts ""
    puts [format "%-7s %-4s %-5s %10s %10s %10s %10s %10s %10s" corner path level \
        pad_well_v core_well_v i2_well_ma pad_card_v core_card_v i2_card_ma]
    foreach row $divider {
        lassign $row corner path level pad1 core1 current1 pad2 core2 current2
        puts [format "%-7s %-4s %-5s %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f" $corner $path $level \
            $pad1 $core1 [expr {$current1 * 1e3}] $pad2 $core2 [expr {$current2 * 1e3}]]
    }
    foreach failure $failures { puts stderr "pad: check failed: $failure" }
    expr {[llength $failures] == 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set given {}
    foreach word $argv {
        if {![regexp {^(\w+)=(.*)$} $word -> name value]} {
            puts stderr "pad: expected name=value, got '$word'"
            exit 1
        }
        lappend given $name $value
    }
    if {[catch {pad::report $given} passed]} {
        puts stderr $passed
        exit 1
    }
    exit [expr {!$passed}]
}
