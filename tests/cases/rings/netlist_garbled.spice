* An instance line that names no kit device
.subckt garbled A C
X0 A C sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=12
X1 A C mystery_device area=5
.ends
