# Pad-size clamp, full drain and source contacts, sparse body taps
cosyguard::clamp_nfet -name clamp_cs_1991 -fingers 8 -blocks 8 -rows 2 -width 23.5 -length 1 -bus_width 8 -drain_contacts 0 -source_contacts 0 -body_pitch 3.06
