# Thick-oxide p+ latch-up ring around a small p+/n-well diode array, single contacts at 0.5 um pitch
cosyguard::diode_pd2nw_array -name guard_ring_thick_p_core -fingers 2 -width 1 -length 5
set ring {-type p -oxide thick -width 0.6 -pitch 0.5}
cosyguard::guard_ring -name guard_ring_thick_p {*}$ring -box [cosyguard::around guard_ring_thick_p_core 1 {*}$ring]
cosyguard::place guard_ring_thick_p_core
