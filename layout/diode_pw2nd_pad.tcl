# n+/p-well diode array at the pad size
cosyguard::diode_pw2nd_array -name diode_pw2nd_pad -fingers 12 -width 0.85 -length 30 -bus_width 8
