* A DUP finger with three terminals
.subckt esd_pad PAD CORE VDD VSS
X1 PAD__label3xt1 VDD__label0xt1 VSS__label1xt1 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25.5
.ends esd_pad
