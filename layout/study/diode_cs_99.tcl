# Pad-size n+/p-well diode array, full contacts everywhere
cosyguard::diode_pw2nd_array -name diode_cs_99 -fingers 10 -width 0.85 -length 30 -ring_width 0.75 -bus_width 4 -finger_contacts 0 -ring_pitch 0.34
