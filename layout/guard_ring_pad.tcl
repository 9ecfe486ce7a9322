# Thick-oxide n+ guard ring around the pad-size clamp, single contacts at a wider pitch
cosyguard::clamp_nfet -name guard_ring_pad_core -fingers 8 -blocks 8 -rows 2 -width 23.5 -length 1 -bus_width 8
cosyguard::guard_ring -name guard_ring_pad -type n -oxide thick -box [cosyguard::around guard_ring_pad_core 1] -width 0.8 -pitch 0.5
cosyguard::place guard_ring_pad_core
