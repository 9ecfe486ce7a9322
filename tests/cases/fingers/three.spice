* Three clamp fingers, X1 and X2 on one source stripe, X2 with drain and source swapped
.subckt esd_pad PAD CORE VDD VSS
X1 VDD__label0xt1 xclamp_gate VSS__label1xt1 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8175 pd=23.91 as=4.8175 ps=23.91 w=23.5 l=1
X2 VSS__label1xt1 xclamp_gate__a_202_3122t1 VDD__label0xt2 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8175 pd=23.91
+ as=9.635 ps=47.82 w=23.5 l=1
X3 VDD__label0xt3 xclamp_gate__a_202_3122t2 VSS__label1xt2 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8175 pd=23.91 as=4.8175 ps=23.91 w=23.5 l=1
X4 xclamp_n2 xclamp_k VSS__label1xt3 VSS__label1xt3 sky130_fd_pr__nfet_g5v0d10v5 ad=2.05 pd=10.41 as=4.1 ps=20.82 w=10 l=0.5
X5 xclamp_gate xclamp_n2 VDD__label0xt4 VDD__label0xt4 sky130_fd_pr__pfet_g5v0d10v5 ad=4.1 pd=20.41 as=4.1 ps=20.41 w=20 l=0.5
X6 VSS__label1xt4 PAD__label3xt1 sky130_fd_pr__diode_pw2nd_05v5 perim=61.7 area=25.5
X7 PAD__label3xt2 VDD__label0xt5 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25.5
R0 VSS VSS__label1xt0 0.05
R1 VSS VSS__label1xt1 0.1
R2 VSS VSS__label1xt2 0.2
R3 VSS VSS__label1xt3 0.1
R4 VSS VSS__label1xt4 0.1
R5 VDD VDD__label0xt1 0.1
R6 VDD VDD__label0xt2 0.1
R7 VDD VDD__label0xt3 0.1
R8 VDD VDD__label0xt4 0.1
R9 VDD VDD__label0xt5 0.1
R10 PAD PAD__label3xt1 0.1
R11 PAD PAD__label3xt2 0.1
R12 xclamp_gate xclamp_gate__a_202_3122t1 2
R13 xclamp_gate xclamp_gate__a_202_3122t2 3
Cw0 VDD VSS 1e-15
.ends esd_pad
