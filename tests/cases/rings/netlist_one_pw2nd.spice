* One pw2nd cathode, one fewer than two_open_first draws
.subckt one A C
X0 A C sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=12
.ends
