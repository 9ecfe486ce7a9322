* The trigger's transistors and a diode, no clamp finger
.subckt esd_pad PAD CORE VDD VSS
X4 xclamp_n2 xclamp_k VSS__label1xt3 VSS__label1xt3 sky130_fd_pr__nfet_g5v0d10v5 ad=2.05 pd=10.41 as=4.1 ps=20.82 w=10 l=0.5
X5 xclamp_gate xclamp_n2 VDD__label0xt4 VDD__label0xt4 sky130_fd_pr__pfet_g5v0d10v5 ad=4.1 pd=20.41 as=4.1 ps=20.41 w=23.5 l=1
X8 VDD__label0xt1 xclamp_gate VSS__label1xt1 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8175 pd=23.91 as=4.8175 ps=23.91 w=23.5 l=0.5
X6 VSS__label1xt4 PAD__label3xt1 sky130_fd_pr__diode_pw2nd_05v5 perim=61.7 area=25.5
R0 VSS VSS__label1xt3 0.1
.ends esd_pad
