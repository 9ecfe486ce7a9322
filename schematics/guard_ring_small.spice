* n+ guard ring around a small n+/p-well diode array
.subckt guard_ring_small A C WELL
XD1 A C sky130_fd_pr__diode_pw2nd_05v5 area=3 perim=8
.ends
