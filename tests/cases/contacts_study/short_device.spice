* A clamp finger line with two nodes before the model, one short of the
* source pin that the study ties to the drain
.subckt short_device D G S B
X0 d1 G sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1
R0 D d1 1.0
.ends short_device
