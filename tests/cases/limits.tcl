# Generators at the limits of their parameters, for Magic
lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require cosyguard
source [file join [file dirname [info script]] drc_count.tcl]
drc style drc(full)

set cases {
    {guard_ring -name ring_p_least -type p -box {0 0 0.3 0.47} -width 0.29 -pitch 0.34}
    {guard_ring -name ring_n_least -type n -box {0 0 0.3 0.47} -width 0.29 -pitch 0.34}
    {guard_ring -name ring_pt_least -type p -oxide thick -box {0 0 0.3 0.47} -width 0.29 -pitch 20}
    {guard_ring -name ring_nt_least -type n -oxide thick -box {0 0 0.3 0.47} -width 0.29 -pitch 20}
    {guard_ring -name ring_n_wide -type n -box {0 0 3 3} -width 20 -pitch 0.35}
    {diode_pw2nd_array -name pw2nd_least -fingers 1 -width 0.5 -length 1 -finger_contacts 1 -bus_width 0.5}
    {diode_pd2nw_array -name pd2nw_least -fingers 1 -width 0.5 -length 1 -ring_width 0.41 -ring_pitch 20 -bus_width 0.5}
    {diode_pw2nd_array -name pw2nd_most -fingers 3 -width 10 -length 2 -spacing 2 -ring_width 5 -bus_width 50}
    {diode_pd2nw_array -name pd2nw_most -fingers 3 -width 10 -length 2 -spacing 2 -ring_width 5 -finger_contacts 1}
    {clamp_nfet -name clamp_least -fingers 2 -width 1 -length 0.5 -stripe 0.41 -bus_width 0.5}
    {clamp_nfet -name clamp_long -fingers 2 -width 1 -length 10 -stripe 4 -drain_contacts 1 -source_contacts 1 -ring_width 5 -body_pitch 20}
    {clamp_nfet -name clamp_most -fingers 2 -blocks 3 -rows 3 -width 26 -length 0.5 -bus_width 50}
    {mos_array -name mos_n_least -type n -fingers 2 -width 0.42 -length 0.5 -bus_width 0.5}
    {mos_array -name mos_p_least -type p -fingers 2 -width 0.42 -length 0.5 -ring_pitch 20 -bus_width 0.5}
    {mos_array -name mos_n_rows -type n -fingers 32 -width 26.39 -length 0.5}
    {mos_array -name mos_p_rows -type p -fingers 32 -width 26.39 -length 0.5}
    {mos_array -name mos_n_sides -type n -fingers 2 -width 50 -length 13.08}
    {mos_array -name mos_p_sides -type p -fingers 2 -width 50 -length 13.08 -ring_width 5}
    {mos_array -name mos_p_long -type p -fingers 2 -width 26.39 -length 20 -stripe 4 -drain_contacts 1 -ring_width 5 -ring_pitch 20}
}

# Draw the MOS arrays one grid step past each latch-up limit, past the
# parameter check, so that Magic's own LU.2 and LU.3 rules judge them
set past {
    mos_n_rows_past   {-type n -fingers 32 -width 26.395 -length 0.5}
    mos_p_rows_past   {-type p -fingers 32 -width 26.395 -length 0.5}
    mos_n_sides_past  {-type n -fingers 2 -width 50 -length 13.085}
    mos_p_sides_past  {-type p -fingers 2 -width 50 -length 13.085}
}

# Count the DRC errors of a drawn cell
proc count_errors {name} {
    load $name
    puts "CASE $name: [drc_count $name] errors"
}

# Draw each case and count its DRC errors
foreach case $cases {
    set name [lindex $case 2]
    if {[catch {cosyguard::[lindex $case 0] {*}[lrange $case 1 end]} message]} {
        puts "CASE $name: generator error: $message"
        continue
    }
    count_errors $name
}
foreach {name arguments} $past {
    set p [cosyguard::params mos_array $cosyguard::mos_table $arguments]
    dict set p drain_contacts 1
    dict set p source_contacts 1
    cosyguard::mos_draw $name $p
    count_errors $name
}
puts "CASES DONE"
quit -noprompt
