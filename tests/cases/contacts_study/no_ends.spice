* A subcircuit cut off before its .ends
.subckt no_ends D G S B
X0 d1 G s1 B sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1
R0 D d1 1.0
