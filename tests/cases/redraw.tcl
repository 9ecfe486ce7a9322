# Cells redrawn under one name, for Magic
lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require cosyguard
set out $::env(REDRAW_DIR)

# Draw one cell twice, the second smaller, and the smaller one fresh
cosyguard::diode_pw2nd_array -name redrawn -fingers 4 -width 1 -length 10
cosyguard::diode_pw2nd_array -name redrawn -fingers 1 -width 1 -length 3
cosyguard::diode_pw2nd_array -name fresh -fingers 1 -width 1 -length 3
foreach cell {redrawn fresh} {
    load $cell
    select top cell
    puts "BOX $cell [box values]"
}

# Ring the redrawn cell and write both rings
cosyguard::guard_ring -name redrawn_ring -type n -box [cosyguard::around redrawn 0.5 -type n]
cosyguard::place redrawn
cosyguard::guard_ring -name fresh_ring -type n -box [cosyguard::around fresh 0.5 -type n]
cosyguard::place fresh
cd $out
foreach cell {redrawn_ring fresh_ring} {
    load $cell
    gds write $cell
}
puts "REDRAW DONE"
quit -noprompt
