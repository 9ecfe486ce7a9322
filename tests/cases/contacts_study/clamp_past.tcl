# Small clamp with one drain contact more than fit in a 2 um finger
cosyguard::clamp_nfet -name clamp_past -fingers 2 -blocks 2 -rows 1 -width 2 -length 1 -drain_contacts 6 -source_contacts 3 -body_pitch 0.68
