# n+/p-well diode finger array

# Draw n+ fingers of diode_pw2nd_05v5 in a closed p+ ladder ring as cell -name.
# Ports: C on the finger bus (metal2), A on the ring (metal1).
proc cosyguard::diode_pw2nd_array {args} {
    set name [take_name diode_pw2nd_array args]
    set p [diode_params diode_pw2nd_array $args]

    fresh_cell $name
    lassign [draw_diode_fingers n $p] inner outer spans
    lassign $outer X0 Y0 X1 Y1
    draw_finger_bus $spans $p $Y1 C
    set ring [dict get $p ring_width]
    pin A metal1 $X0 $Y0 [expr {$X0 + $ring}] [expr {$Y0 + $ring}]
    return [diode_geometry n $p]
}
