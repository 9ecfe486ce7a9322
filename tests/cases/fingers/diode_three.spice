* Three DUP fingers, one continued, a smaller DUP2 finger on CORE and a DDN finger
.subckt esd_pad PAD CORE VDD VSS
X1 PAD__label3xt1 VDD__label0xt1 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25.5
X2 PAD__label3xt2 VDD__label0xt2 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7
+ area=25.5
X3 CORE__label2xt1 VDD__label0xt3 sky130_fd_pr__diode_pd2nw_05v5 perim=29 area=7
X4 PAD__label3xt3 VDD__label0xt2 sky130_fd_pr__diode_pd2nw_05v5 area=25.5 perim=61.7
X5 VSS__label1xt1 PAD__label3xt4 sky130_fd_pr__diode_pw2nd_05v5 perim=61.7 area=25.5
R0 PAD PAD__label3xt1 0.1
R1 PAD PAD__label3xt2 0.1
R2 PAD PAD__label3xt3 0.1
R3 PAD PAD__label3xt4 0.1
R4 VDD VDD__label0xt1 0.1
R5 VDD VDD__label0xt2 0.1
R6 VDD VDD__label0xt3 0.1
R7 VSS VSS__label1xt1 0.1
R8 CORE CORE__label2xt1 0.1
.ends esd_pad
