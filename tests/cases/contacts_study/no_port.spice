* A clamp finger in a cell without its source port
.subckt no_port D G B
X0 d1 G s1 B sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1
R0 D d1 1.0
R1 s1 B 1.0
.ends no_port
