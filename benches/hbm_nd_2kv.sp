* Pad under 2 kV HBM, PAD negative against VDD, VSS floating
.include $ROOT/benches/hbm_network.sp
.param kv=-2 rise=2
Xhbm zap vdd hbm_network kv={kv} rise={rise}
Vzap zap pad 0

* Ground VSS and let VDD float on the rail load, with the zap returned at
* VDD. This ran about 15% faster than VSS floating, and a 0 V source in
* place of the ground made runs stop with "Timestep too small".
Crail vdd 0 10p
Xdut pad core vdd 0 esd_pad

* Loosen vntol and abstol and allow 100 iterations at a time point,
* because the diodes' series resistance of about 4e-11 Ohm leaves ngspice
* short of convergence at the default tolerances and the run stops with
* "Timestep too small". vntol is 0.1 mV: at the volts that the rows judge,
* reltol's 1e-3 sets the tolerance, and vntol binds only near 0 V. KLU is
* left out, because on this path it took as long as ngspice's own sparse
* solver with VSS grounded, and minutes with VDD grounded.
.option vntol=1e-4 abstol=1e-6 itl4=100

.control
set num_threads=1

* Zap at both rises from a first step of 1 ps, with steps of 1 ns at most.
* End at 0.6 us, after the peak and into the clamp's hold, because runs to
* 1.5 us stopped with "Timestep too small" after 1.2 us on the 2 kV ND path.
* The rc_clamp_hbm bench holds the release.
foreach edge 2 10
  alterparam rise = $edge
  reset
  tran 1p 0.6u 0 1n

  * Write the core-side node and PAD against VDD for the post step
  let vcore = v(vdd) - v(core)
  let vpad = v(vdd) - v(pad)
  wrdata zap_{$edge}ns.txt vcore vpad
  destroy all
end
.endc
.end
