* Case for crossings_study: no flat subcircuit
.subckt esd_pad PAD CORE VDD VSS
R0 PAD CORE 1
.ends
