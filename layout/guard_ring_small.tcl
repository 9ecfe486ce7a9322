# n+ guard ring around a small n+/p-well diode array
cosyguard::diode_pw2nd_array -name guard_ring_small_core -fingers 1 -width 1 -length 3
cosyguard::guard_ring -name guard_ring_small -type n -box [cosyguard::around guard_ring_small_core 0.5 -type n]
cosyguard::place guard_ring_small_core
