# Thick-oxide n+ guard ring around the pad-size clamp, single contacts at a wider pitch
cosyguard::clamp_nfet -name guard_ring_pad_core -fingers 8 -blocks 8 -rows 2 -width 23.5 -length 1 -bus_width 8
set ring {-type n -oxide thick -width 0.8 -pitch 0.5}
cosyguard::guard_ring -name guard_ring_pad {*}$ring -box [cosyguard::around guard_ring_pad_core 1 {*}$ring]
cosyguard::place guard_ring_pad_core
