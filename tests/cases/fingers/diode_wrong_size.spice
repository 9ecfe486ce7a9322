* A DUP-model diode of another size only, 0.85 um by 29 um
.subckt esd_pad PAD CORE VDD VSS
X1 PAD__label3xt1 VDD__label0xt1 sky130_fd_pr__diode_pd2nw_05v5 perim=59.7 area=24.65
R0 PAD PAD__label3xt1 0.1
.ends esd_pad
