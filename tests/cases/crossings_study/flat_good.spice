* Case for crossings_study: a flat extraction with an extra labelled port
.subckt flat PAD CORE VDD VSS xclamp_gate
R0 PAD CORE 1
R1 VDD xclamp_gate 1
.ends
