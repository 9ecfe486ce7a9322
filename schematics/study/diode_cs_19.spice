* Pad-size n+/p-well diode array of the contact study, allocation 19
.subckt diode_cs_19 A C
XD1 A C sky130_fd_pr__diode_pw2nd_05v5 area=25.5 perim=61.7 m=10
.ends
