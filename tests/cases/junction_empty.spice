* No diode at all
.subckt empty A C
R1 A C 1k
.ends
