# Study cell script without a generator call for its own cell
cosyguard::clamp_nfet -name other_cell -fingers 2 -width 2 -length 1
