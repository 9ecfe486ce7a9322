* Three pw2nd cathodes, one more than two_open_first draws
.subckt three A C
X0 A C sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=12
X1 A C sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=12
X2 A C sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=12
.ends
