# Pad extraction in one Magic style

crashbackups stop
if {[catch {
    drc off

    # Read the pad from GDS
    gds read $env(GDS)
    if {[cellname list exists esd_pad] eq 0} { error "esd_pad is not in $env(GDS)" }
    load esd_pad

    # Flatten it with the top cell's labels only. Magic makes every subcell
    # label a port of the flat cell, and extresist then writes no netlist.
    flatten -nolabels -dotoplabels flat
    load flat
    select top cell
    expand
    puts "UNIT [cif scale out]"

    # Extract with resistance in the style STYLE, as signoff's rc extraction does
    extract style $env(STYLE)
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extresist simplify off
    port makeall
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o flat.spice
} problem]} {
    puts "Error: $problem"
} else {
    puts "\nSCRIPT FINISHED"
}
quit -noprompt
