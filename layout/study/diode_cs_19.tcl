# Pad-size n+/p-well diode array, sparse anode taps and ring, full cathode fingers
cosyguard::diode_pw2nd_array -name diode_cs_19 -fingers 10 -width 0.85 -length 30 -ring_width 0.75 -bus_width 4 -finger_contacts 0 -ring_pitch 3.06
