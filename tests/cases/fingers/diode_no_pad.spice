* A DUP finger whose anode is cut from PAD
.subckt esd_pad PAD CORE VDD VSS
X1 PAD__label3xt1 VDD__label0xt1 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25.5
X2 xdup_anode VDD__label0xt2 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25.5
.ends esd_pad
