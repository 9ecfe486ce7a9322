* A clamp finger whose source is cut from VSS
.subckt esd_pad PAD CORE VDD VSS
X1 VDD__label0xt1 xclamp_gate VSS__label1xt1 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8175 pd=23.91 as=4.8175 ps=23.91 w=23.5 l=1
X2 VDD__label0xt2 xclamp_gate xclamp_src__a_10_20t1 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8175 pd=23.91 as=4.8175 ps=23.91 w=23.5 l=1
R0 VSS VSS__label1xt1 0.1
.ends esd_pad
