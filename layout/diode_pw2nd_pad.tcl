# n+/p-well diode array at the pad size
cosyguard::diode_pw2nd_array -name diode_pw2nd_pad -fingers 10 -width 0.85 -length 30 -ring_width 0.75 -bus_width 4
