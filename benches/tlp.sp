* Pad under 100 ns TLP, PAD positive against VSS, VDD floating

* Drive PAD from the charged line in its Thevenin form. A line charged to
* V0 and switched into a load delivers V0 behind its own 50 Ohm for twice
* its delay, here 100 ns at half height with 10 ns edges.
Vtlp line 0 pulse(0 1 10n 10n 10n 90n)
Rline line pad 50

* Tie VSS to ground itself, as in the HBM benches
Crail vdd 0 10p
Xdut pad core vdd 0 esd_pad

* Loosen the tolerances as in hbm_ps_1kv.sp, for the same convergence
.option vntol=1e-4 abstol=1e-6 itl4=100

.control
set num_threads=1

* Step the charge from below the clamp's turn-on to past the 2 kV HBM peak.
* No charge lies between 0.1 V and 6 V, because pulses of 0.5 V to 2 V took
* from 6 s to over 10 minutes of Newton iterations, with the corner and the
* node order of the extraction. Set each charge with alter rather than
* alterparam, because reset parses the extracted pad again, about 5 s a
* pulse. Every tran starts from its own operating point, so each pulse
* finds the pad at rest as on a tester. No leakage point follows a pulse,
* because the models hold no damage and would give the leakage bench's
* standby current every time.
foreach charge 0.1 6 10 20 30 40 50 60 70 85
  alter @vtlp[pulse] = [ 0 $charge 10n 10n 10n 90n ]
  tran 0.1n 130n 0 2n

  * Write PAD, the delivered current and CORE for the post step
  let vpad = v(pad)
  let itlp = -i(vtlp)
  let vcore = v(core)
  wrdata tlp_{$charge}v.txt vpad itlp vcore
  destroy all
end
.endc
.end
