* The two fingers of two_fingers.spice with the ports listed in another order.
.subckt two_fingers B S G D
X0 d1 g1 s1 b1 sky130_fd_pr__nfet_g5v0d10v5 w=23.5 l=1
X1 s2 g1 d2 b1 sky130_fd_pr__nfet_g5v0d10v5 ad=4.8 pd=23.9
+ w=23.5 l=1
R0 D d1 1.0
R1 s1 S 1.0
R2 D d2 3.0
R3 s2 S 1.0
R4 B b1 0.5
R5 b1 S 5.0
R6 G g1 7.0
R7 g1 D 0.1
C0 D S 1e-12
.ends two_fingers
