* Thick-oxide n+ guard ring around the pad-size clamp
.subckt guard_ring_pad D G S B WELL
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1 m=128
.ends
