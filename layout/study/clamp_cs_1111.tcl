# Pad-size clamp, sparse contacts everywhere
cosyguard::clamp_nfet -name clamp_cs_1111 -fingers 8 -blocks 8 -rows 2 -width 23.5 -length 1 -bus_width 8 -drain_contacts 8 -source_contacts 8 -body_pitch 3.06
