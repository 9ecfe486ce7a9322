* Two diode fingers behind a shared 0.5 Ohm anode ring. The first finger
* takes 2 + 1 = 3 Ohm and the second 6 + 0.5 = 6.5 Ohm, so anode to cathode
* is 0.5 + 3 * 6.5 / 9.5 = 2.55263 Ohm.
.subckt diode_pair C A
X0 w1 k1 sky130_fd_pr__diode_pw2nd_05v5 perim=61.7 area=25.5
X1 w2 k2 sky130_fd_pr__diode_pw2nd_05v5 perim=61.7 area=25.5
R0 A ring 0.5
R1 ring w1 2.0
R2 ring w2 6.0
R3 k1 C 1.0
R4 k2 C 0.5
.ends diode_pair
