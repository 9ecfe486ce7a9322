* Case for crossings_study: the CORE port is missing
.subckt flat PAD VDD VSS
R0 PAD VDD 1
.ends
