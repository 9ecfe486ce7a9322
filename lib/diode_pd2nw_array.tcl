# p+/n-well diode finger array

namespace eval cosyguard {
    # Gap from the n-well edge to the outer p+ ring
    variable pd2nw_outer_gap 270
}

# Draw p+ fingers of diode_pd2nw_05v5 in an n-well with a closed n+ ladder ring,
# and a closed p+ ring outside the well, as cell -name.
# Ports: A on the finger bus (metal2), C on the n+ ring, SUB on the p+ ring (metal1).
proc cosyguard::diode_pd2nw_array {args} {
    variable pd2nw_outer_gap
    set name [take_name diode_pd2nw_array args]
    set p [diode_params diode_pd2nw_array $args]

    fresh_cell $name
    lassign [draw_diode_fingers p $p] inner outer spans
    lassign $outer X0 Y0 X1 Y1
    set ring [dict get $p ring_width]

    # Fill the n-well under the whole array
    set well0 [expr {$X0 - 180}]
    set well1 [expr {$Y0 - 180}]
    set well2 [expr {$X1 + 180}]
    set well3 [expr {$Y1 + 180}]
    rect nwell $well0 $well1 $well2 $well3

    # Surround the well with the p+ ring
    set gap $pd2nw_outer_gap
    set box [list [expr {$well0 - $gap}] [expr {$well1 - $gap}] [expr {$well2 + $gap}] [expr {$well3 + $gap}]]
    lassign [draw_guard_ring p thin $box $ring [dict get $p ring_pitch]] P0 Q0 P1 Q1

    draw_finger_bus $spans $p $Q1 A
    pin C metal1 $X0 $Y0 [expr {$X0 + $ring}] [expr {$Y0 + $ring}]
    pin SUB metal1 $P0 $Q0 [expr {$P0 + $ring}] [expr {$Q0 + $ring}]
    return [diode_geometry p $p]
}
