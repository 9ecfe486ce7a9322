* Case for crossings_study: diode units as Magic writes them, a tiny wire
* resistor and a mangled diode
.subckt flat PAD CORE VDD VSS
X19 VSS.t135 PAD.t7 sky130_fd_pr__diode_pw2nd_05v5 perim=6.17e+07 area=2.55e+13
X21 PAD.t18 VDD.t199 sky130_fd_pr__diode_pd2nw_05v5 area=2.55e+13 perim=6.17e+07
R7 PAD.n1 PAD.n2 0.000684729
R8 PAD.n2 CORE 0.243483
X166 PAD.t0 CORE.t0 VSS.t175 sky130_fd_pr__res_high_po_5p73 l=7.7
.ends
