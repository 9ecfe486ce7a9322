# Layout build driver for Magic
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require cosyguard

set cell $::env(CELL)
set out $::env(OUT)
file mkdir [file join $out mag] [file join $out gds] [file join $out spice]

# Draw the cell from its script, in the folder SCRIPTS when that is set
source [file join [expr {[info exists ::env(SCRIPTS)] ? $::env(SCRIPTS) : [file dirname [info script]]}] $cell.tcl]

# Extract the layout netlist first, because extraction after a full DRC
# check in the same session finds no thick-oxide transistor
cd [file join $out mag]
writeall force
load $cell
extract all
ext2spice lvs
ext2spice -o [file join $out spice $cell.spice]

# Write the GDS before the DRC check, because after a full check in the same
# session Magic leaves the URPM layer of the high-resistance poly out of it
cd ../gds
gds write $cell

# Check the cell in Magic, and remove its GDS on an error
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc listall why]
if {[llength $errors] > 0} {
    foreach {why boxes} $errors { puts stderr "DRC $cell: $why ([llength $boxes])" }
    file delete [file join $out gds $cell.gds]
    quit -noprompt
    exit 1
}
puts "built $cell"
quit -noprompt
