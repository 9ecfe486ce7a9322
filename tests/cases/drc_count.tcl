# DRC error count in Magic

# Check the loaded cell in full, print each rule that fired and return the
# number of errors
proc drc_count {name} {
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {rule boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "RULE $name: $rule ([llength $boxes])"
    }
    return $count
}
