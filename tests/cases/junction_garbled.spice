* A diode whose area lost its value
.subckt garbled A C
X0 A C sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=
.ends
