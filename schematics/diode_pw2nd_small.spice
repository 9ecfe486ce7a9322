* n+/p-well diode array, small sample
.subckt diode_pw2nd_small A C
XD1 A C sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=12 m=2
.ends
