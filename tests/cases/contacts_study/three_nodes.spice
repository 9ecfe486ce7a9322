* A clamp finger line with exactly the three nodes up to the source pin,
* no body, 1 + 2 = 3 Ohm from drain to source
.subckt three_nodes D G S
X0 d1 G s1 sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1
R0 D d1 1.0
R1 s1 S 2.0
.ends three_nodes
