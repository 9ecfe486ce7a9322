* Three diode fingers of unequal size and a transistor
.subckt three A C G
X0 A C sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=5
X1 A C sky130_fd_pr__diode_pw2nd_05v5
+ perim=20 area=9
X2 A C sky130_fd_pr__diode_pw2nd_05v5 area=2.5 perim=7 m=2
X3 C G A A sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
.ends
