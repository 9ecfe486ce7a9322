* Protected antenna pad
.subckt esd_pad PAD CORE VDD VSS

* Primary diode pair at PAD
XDUP PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=25.5 perim=61.7 m=10
XDDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=25.5 perim=61.7 m=10

* Second stage: series resistor and a small diode pair at CORE
XRSER PAD CORE VSS sky130_fd_pr__res_high_po_5p73 l=7.7
XDUP2 CORE VDD sky130_fd_pr__diode_pd2nw_05v5 area=7 perim=29 m=2
XDDN2 VSS CORE sky130_fd_pr__diode_pw2nd_05v5 area=14 perim=57 m=1

* Rail clamp
XCLAMP VDD VSS rc_clamp
.ends
