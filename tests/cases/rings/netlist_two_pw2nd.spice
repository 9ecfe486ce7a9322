* Two pw2nd cathodes, as the extraction of two_open_first would give them
.subckt two A C
X0 A C sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=12
X1 A C sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=12
.ends
