* A netlist with no devices
.subckt empty A C
R0 A C 1
.ends
