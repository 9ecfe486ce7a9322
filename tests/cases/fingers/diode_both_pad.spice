* A DUP finger with anode and cathode on PAD
.subckt esd_pad PAD CORE VDD VSS
X1 PAD__label3xt1 PAD__label3xt2 sky130_fd_pr__diode_pd2nw_05v5 perim=61.7 area=25.5
.ends esd_pad
