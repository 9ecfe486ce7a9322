# p+/n-well diode array at the pad size
cosyguard::diode_pd2nw_array -name diode_pd2nw_pad -fingers 12 -width 0.85 -length 30 -bus_width 8
