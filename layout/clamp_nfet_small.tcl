# Clamp transistor, small sample
cosyguard::clamp_nfet -name clamp_nfet_small -fingers 4 -width 5 -length 1
