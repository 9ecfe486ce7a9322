* p+/n-well diode array, small sample
.subckt diode_pd2nw_small A C SUB
XD1 A C sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=12 m=2
.ends
