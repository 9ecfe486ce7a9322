* Case for crossings_study: the netlist stops before .ends
.subckt flat PAD CORE VDD VSS
R0 PAD CORE 1
R1 VDD VS
