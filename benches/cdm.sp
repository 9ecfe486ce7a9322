* Pad under a 500 V CDM zap, PAD against VSS at both polarities
.include $ROOT/benches/esd_network.sp
.param volts=500
Xcdm zap 0 cdm_network kv={volts / 1000}
Vzap zap pad 0

* Float VDD on the rail load and tie VSS to ground, as in the HBM benches
Crail vdd 0 10p
Xdut pad core vdd 0 esd_pad

* Take the solver options of hbm_ps_1kv.sp, which gives the reasons
.option vntol=1e-4 abstol=1e-6 itl4=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Zap for 8 ns, by which the ring of the RLC and the pad has died away and
* CORE holds under 2 V. Limit the time step to 50 ps, 40 steps a ring period.
* Keep ngspice's own solver and this step, because the positive zap converges
* poorly on a DUP finger at 1.3 ns, where PAD swings to -12 V. There KLU
* stopped with "Timestep too small" at two corners of five, and a run with
* 10 ps steps had not finished after 5 minutes.
foreach level 500 -500
  alterparam volts = $level
  reset
  tran 1p 8n 0 50p

  * Write the zap for the post step
  let vcharge = v(xcdm.top)
  let ipad = i(vzap)
  let vcore = v(core)
  let vpad = v(pad)
  wrdata cdm_{$level}v.txt vcharge ipad vcore vpad
  destroy all
end
.endc
.end
