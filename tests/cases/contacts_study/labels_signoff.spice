* Signoff's netlist of a two-port cell, node names PORT__labelNx
.subckt labels D S
X0 D__label1xt0 G S__label0xt0 B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
R0 D D__label1xt0 1.0
R1 S__label0xt0 S 1.0
.ends labels
