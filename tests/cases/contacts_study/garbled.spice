* A resistor value that is no number
.subckt garbled D G S B
X0 d1 G s1 B sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1
R0 D d1 1.0
R1 s1 S one
.ends garbled
