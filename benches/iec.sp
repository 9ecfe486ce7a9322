* Pad under a 1 kV IEC-like zap, PAD positive against VSS, VDD floating
.include $ROOT/benches/esd_network.sp

* Drive one network into a short for the per-kV figures
Xshort short 0 iec_network kv=1
Vshort short 0 0

* Drive the other into the pad, as in hbm_ps_1kv.sp
Xzap zap 0 iec_network kv=1
Vzap zap pad 0
Crail vdd 0 10p
Xdut pad core vdd 0 esd_pad

* Take the solver options of hbm_ps_1kv.sp, which gives the reasons
.option vntol=1e-4 abstol=1e-6 itl4=100

.control
set num_threads=1

* Zap for 150 ns, three decay times of 330 Ohm x 150 pF, so that the 30 ns
* point and the peak at the end of the 1 ns ramp lie well inside the run.
* The ramp's end is a breakpoint, so a time point falls on the peak. Steps
* of 0.5 ns at most give the core peak within 0.02% of a run at 0.02 ns.
tran 1p 150n 0 0.5n

* Write both runs for the post step
set wr_singlescale
set wr_vecnames
let vcharge = v(xshort.top)
let ishort = i(vshort)
wrdata iec_short.txt vcharge ishort
let vcharge = v(xzap.top)
let ipad = i(vzap)
let vcore = v(core)
let vpad = v(pad)
wrdata iec_pad.txt vcharge ipad vcore vpad
.endc
.end
