# Partial contact columns drawn in Magic
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
package require cosyguard
fconfigure stdout -buffering line
cd $::env(COLUMNS_DIR)

# Draw two fingers of the size that stalled extraction, 283 of 290 cuts a column
set geometry [cosyguard::diode_pd2nw_array -name columns_pd2nw -fingers 2 -width 8.56 -length 98.63 \
    -finger_contacts 283]
puts "COLUMNS finger_cuts [dict get $geometry finger_cuts]"

# Draw an nfet array with 100 of 146 cuts in each drain column and 40 in each source column
set geometry [cosyguard::mos_array -name columns_nfet -type n -fingers 4 -width 50 -length 1 -stripe 0.8 \
    -drain_contacts 100 -source_contacts 40]
puts "COLUMNS drain_cuts [dict get $geometry drain_cuts] source_cuts [dict get $geometry source_cuts]"

# Write the Magic views and the GDS
foreach cell {columns_pd2nw columns_nfet} {
    load $cell
    save $cell
    gds write $cell
}
puts "COLUMNS DONE"
quit -noprompt
