# Pad-size clamp, sparse drain and source contacts, full body taps
cosyguard::clamp_nfet -name clamp_cs_9119 -fingers 8 -blocks 8 -rows 2 -width 23.5 -length 1 -bus_width 8 -drain_contacts 8 -source_contacts 8 -body_pitch 0.34
