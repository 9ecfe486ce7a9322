* IEC-like and CDM networks
* As in hbm_network.sp, a step on the series capacitor stands for the
* capacitor charged to the zap voltage, so that no bench needs an initial
* condition.

* IEC-like network, 150 pF and 330 Ohm.
* The step is a linear ramp of 1 ns, so that the current into a short rises
* from 10% to 90% in 0.8 ns. A ramp is used rather than the second-order
* rise of the HBM network, because this network has no inductor or stray
* capacitance of its own to set the rise, and an invented pair would ring on
* the peak. The ramp leaves the peak 1% under 1/330 A per V, by a closed form
* that tests/iec_cdm.test checks. That is short of the standard's 3.75 A/kV
* first peak, which the plain network cannot reach.
.subckt iec_network out ret kv=1
Vcharge top ret pwl(0 0 1n {kv * 1000})
Ciec top mid 150p
Riec mid out 330
.ends

* CDM network, 10 pF, 10 Ohm and 10 nH.
* The step rises in 10 ps, short against the 2 ns ring of the series RLC, so
* that the network alone sets the rise.
.subckt cdm_network out ret kv=0.5
Vcharge top ret pwl(0 0 10p {kv * 1000})
Ccdm top mid 10p
Rcdm mid coil 10
Lcdm coil out 10n
.ends
