* A clamp finger and a diode in one cell
.subckt mixed D G S B
X0 d1 G s1 B sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1
X1 B d1 sky130_fd_pr__diode_pw2nd_05v5 perim=61.7 area=25.5
R0 D d1 1.0
R1 s1 S 1.0
.ends mixed
