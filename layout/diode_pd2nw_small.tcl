# p+/n-well diode array, small sample
cosyguard::diode_pd2nw_array -name diode_pd2nw_small -fingers 2 -width 1 -length 5 -finger_contacts 6 -ring_pitch 0.68
