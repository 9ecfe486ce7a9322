# Pad-size n+/p-well diode array, full anode taps and ring, sparse cathode fingers
cosyguard::diode_pw2nd_array -name diode_cs_91 -fingers 10 -width 0.85 -length 30 -ring_width 0.75 -bus_width 4 -finger_contacts 10 -ring_pitch 0.34
