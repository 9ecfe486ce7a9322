# Clamp transistor at the pad size
cosyguard::clamp_nfet -name clamp_nfet_pad -fingers 8 -blocks 8 -rows 2 -width 23.5 -length 1 -bus_width 8
