# Small clamp for the hand estimate test
cosyguard::clamp_nfet -name clamp_small -fingers 2 -blocks 2 -rows 1 -width 2 -length 1 -drain_contacts 2 -source_contacts 3 -body_pitch 0.68
