* Pad under 1 kV HBM, PAD positive against VSS, VDD floating
.include $ROOT/benches/hbm_network.sp
.param kv=1 rise=2
Xhbm zap 0 hbm_network kv={kv} rise={rise}
Vzap zap pad 0

* Tie VSS to ground itself, because a 0 V source in its place made
* runs stop with "Timestep too small"
Crail vdd 0 10p
Xdut pad core vdd 0 esd_pad

* Loosen vntol and abstol and allow 100 iterations at a time point,
* because the diodes' series resistance of about 4e-11 Ohm leaves ngspice
* short of convergence at the default tolerances and the run stops with
* "Timestep too small". vntol is 0.1 mV: at the volts that the rows judge,
* reltol's 1e-3 sets the tolerance, and vntol binds only near 0 V, where
* 10 uV took a zap from about 4 to 10 iterations a time point. KLU is left
* out, although it is twice as fast here, because on a pad with a planted
* fault (a narrow clamp, or DUP cut from VDD) it took 2 to 15 minutes a
* zap, where ngspice's own sparse solver takes about one.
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

  * Print the delivered peak current of this rise
  let izap = abs(i(vzap))
  meas tran peak max izap
  let ipeak = peak
  echo "ipeak = $&ipeak"

  * Write the core-side node and PAD against VSS for the post step
  let vcore = v(core)
  let vpad = v(pad)
  wrdata zap_{$edge}ns.txt vcore vpad
  destroy all
end
.endc
.end
