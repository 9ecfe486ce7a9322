* Pad-size clamp of the contact study, allocation 9999
.subckt clamp_cs_9999 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1 m=128
.ends
