* Wiring alone, with no finger to short
.subckt no_device D G S B
R0 D S 1.0
.ends no_device
