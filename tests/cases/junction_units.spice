* A diode written in SI units with a suffix
.subckt units A C
X0 A C sky130_fd_pr__diode_pw2nd_05v5 perim=12u area=5p
.ends
