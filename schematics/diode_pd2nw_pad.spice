* p+/n-well diode array at the pad size
.subckt diode_pd2nw_pad A C SUB
XD1 A C sky130_fd_pr__diode_pd2nw_05v5 area=25.5 perim=61.7 m=10
.ends
