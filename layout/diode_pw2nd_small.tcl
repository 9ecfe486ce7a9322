# n+/p-well diode array, small sample
cosyguard::diode_pw2nd_array -name diode_pw2nd_small -fingers 2 -width 1 -length 5
