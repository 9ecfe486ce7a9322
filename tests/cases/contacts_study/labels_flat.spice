* Magic's netlist of the same cell, ports named after their labels
.subckt flat label0x label1x
X0 label1x.t0 G label0x.t0 B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
R0 label1x label1x.t0 1.0
R1 label0x.t0 label0x 3.0
.ends flat
