* Four nfet gates, as the extraction of row_fingers would give them
.subckt four D S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.4
X1 S G D B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.4
X2 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.4
X3 S G D B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.4
.ends
