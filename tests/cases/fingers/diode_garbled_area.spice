* A DUP-model diode whose area is not a number
.subckt esd_pad PAD CORE VDD VSS
X1 PAD__label3xt1 VDD__label0xt1 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25.5
X2 PAD__label3xt2 VDD__label0xt2 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25,5
.ends esd_pad
