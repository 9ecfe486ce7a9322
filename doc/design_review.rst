Design review
=============

The protected pad, its rail clamp and the wake-up receiver follow the plan as
the design review changed it in six rounds. DR1 to DR11 come from the first
round, R2-1 to R2-4 from the second, DR12 to DR22 from the third and fourth,
and DR23 to DR32 from the fifth and sixth. Each row gives the case that
failed, the fix and the test or run that covers it today. The benches, rows
and faults that are built belong to ``signoff/esd_pad.toml``, and "listed"
marks a row of ``signoff/pending``. Where you need a figure, the datasheets
``doc/esd_pad.rst`` and ``doc/rc_clamp.rst`` and the reports
``doc/primitives.rst``, ``doc/contacts.rst`` and ``doc/crossings.rst`` hold
it. A cover that is not built yet names the issue that will build it, and
``cosyguard:doc:design_review`` stays in ``signoff/pending`` until every row
names a test or run in the tree.

+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| Finding                    | Severity | Failing case                                | Fix                                         | Covered by                                                     |
+============================+==========+=============================================+=============================================+================================================================+
| DR1. A 2 ns edge outruns   | high     | At the 2 ns rise the rail passes 6.5 V      | Every HBM bench zaps at both rises, and the | rc_clamp_hbm (rc_clamp_peak_1kv) and the hbm_* path benches at |
| the clamp's turn-on        |          | before a tapered chain turns the clamp on.  | chain is skewed to start unpowered.         | both rises, trigger-gate-delay, trigger-network-\* (turn-on).  |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR2. Power-up counts the   | high     | On a 10 us ramp at ff_cold the chain's      | The row takes all current into the VDD pin  | ``tests/trigger.test`` trigger-bench-powerup-tt, powerup on    |
| chain's own switching      |          | switching draws over the 10 uA row.         | with no core load, and the chain is skewed. | rc_clamp. Not built: the pad (issue 20), crossings (no issue). |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR3. An outer ring hides   | high     | ring_gap opens DUP's n+ ring, yet the       | Only the innermost closed tap ring of the   | rings (ring_closure), fault ring_gap, ``tests/rings.test``     |
| an opened device ring      |          | closed latch-up ring still encloses DUP.    | device's own type encloses it.              | rings-nest-\*, rings-gap-\*, rings-pw2nd-\*, rings-pad-\*.     |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR4. A plain RC trigger    | medium   | At ss_hot the clamp lets go too early, the  | The clamp holds until the network can no    | rc_clamp_hbm hold and release rows, hotplug (hotplug_release), |
| releases early             |          | rail rebounds and the run aborts.           | longer lift the rail, and releases once.    | ``tests/release.test``. Path benches stop at 0.6 us, listed.   |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR5. The zaps do not fit   | high     | About 80 zaps a sign-off, plus 20 for each  | One bench per path, a CPU budget per zap,   | The timed ``.ci/run`` in ``doc/esd_pad.rst``. The zap budget   |
| the CI time                |          | HBM fault, take hours on two cores.         | and CI timed on two cores.                  | is missed (listed), issue 20.                                  |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR6. A deck's own network  | medium   | A deck's own network with 15 kOhm passes    | Every deck uses ``benches/hbm_network.sp``, | hbm_*_current and rc_clamp_current_1kv, faults                 |
| copy goes unchecked        |          | every 1 kV row at a tenth of the current.   | and each path has a current row.            | hbm_network_15k_*, ``tests/hbm_source.test``.                  |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR7. No finger current in  | medium   | Extracted nets and devices are renumbered,  | A command bench puts a 0 V source in each   | ``tests/fingers.test`` fingers-spread-\*, fingers-sum-\*,      |
| the extracted netlist      |          | so no vector holds a finger's current.      | finger and checks their sum within 1%.      | fingers-empty, fingers-garbled, and the fingers bench.         |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR8. Finger straps rated   | medium   | A strap that passes at 1/N of the zap fails | Straps are rated at the largest measured    | zap_metal (zap_metal_1kv), fault ddn_fingers_seven,            |
| at 1/N of the zap          |          | at the busiest finger of a 20% spread.      | finger share, and fail without it.          | ``tests/zap_metal.test`` zap-dr8-\*, zap-input-no_share.       |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR9. A 4x tail mirror      | medium   | Four times a 20 nA tail stays inside 10 to  | The fault scales the mirror so that the     | Fault tail_mirror_4x, not built: issue 23.                     |
| stays inside the window    |          | 100 nA, so comparator_bias passes.          | tail leaves the window at every corner.     |                                                                |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR10. Only typical wire    | low      | CI extracts typical resistance only, and    | Contacts are counted at hrhc, and a         | ``tests/contacts.test`` contacts-hand-pw2nd at hrhc, and the   |
| and contact resistance     |          | the hrhc values lift the PS zap peak.       | crossing runs the slow corner on hrhc.      | hrhc crossing (``doc/crossings.rst``).                         |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR11. RTRIG by drawn       | low      | The model narrows RTRIG, so a count of      | The hand calculation uses the model's       | ``tests/trigger.test`` trigger-extracted-rtrig.                |
| squares is 9% off          |          | drawn squares comes out 9% low.             | effective width.                            |                                                                |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| R2-1. The diodes' own      | high     | Signoff's diodes lack series resistance, so | Taps between the fingers, the well from the | hbm_*_1kv on the pad's "rc" extraction (hbm_1kv_*). On the     |
| resistance is not counted  |          | a few ohms of well lift CORE unseen.        | "rc" extraction, and a second stage.        | receiver, not built: issue 25.                                 |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| R2-2. One rise figure      | medium   | A fast network slowed to 5 ns by a typing   | hbm_source prints both rises, and a row     | ``tests/hbm_source.test`` hbm-source-\*-rise-hand,             |
| cannot prove a 2 ns edge   |          | error passes the 2 to 10 ns rise row.       | holds each to 2 ns or 10 ns within 10%.     | hbm-source-row-\*. No patch slows the fast network (no issue). |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| R2-3. The receiver has no  | high     | The comparator tail mirrors a current that  | The receiver has its own bias reference     | Not built: bias_reference, issue 21, and rx_current, issue 23. |
| bias source                |          | only the bench supplies.                    | with start-up, fed from VDD only.           |                                                                |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| R2-4. The wake signal and  | high     | A 1 V carrier and an ideal clock pass the   | The plan states the signal, and pulse-width | Not built: the wake bench at both bounding pairings, issue 26. |
| bit clock are undefined    |          | wake rows, while a weak carrier fails.      | coding lets the receiver clock itself.      |                                                                |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR12. A fixed strobe       | high     | At 10% off rate a fixed strobe needs a      | A ratiometric decoder compares each bit's   | Not built: the decoder bench with skew, issue 24, and the wake |
| misreads bits 10% off rate |          | narrow skew, which a 1 V carrier exceeds.   | on-time with its off-time.                  | bench's skew row, issue 26.                                    |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR13. A C V / I strobe     | high     | MIM spread and a self-biased current move   | The DR12 decoder rests on a mirror ratio,   | Not built: the decoder bench at every corner with the          |
| drifts over the corners    |          | the delay past what a strobe window allows. | and every bench holds the reference.        | reference, issue 24.                                           |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR14. The wake bench       | high     | A wake run with a 1 MHz carrier and a ramp  | A 100 kHz carrier, no ramp, two runs a      | Release 1 only: the timed ``.ci/run`` (``doc/esd_pad.rst``).   |
| overruns its CPU budget    |          | takes minutes, several times its budget.    | corner, the rest in the crossing run.       | Wake-run timing, not built: issues 20 and 26.                  |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR15. The bias row is read | medium   | The start-up path still conducts after the  | The lower of readings after a fast and a    | Not built: rx_current and tail_mirror_4x, issue 23, and the    |
| while start-up conducts    |          | ramp, so a reference that dies passes.      | slow ramp, and a start-up current row.      | start-up current row, issue 21.                                |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR16. One nominal          | medium   | One value misses the hot and hrhc well, and | Decks use the extracted well (DR17), held   | ``tests/contacts.test`` contacts-extract-\*, both listed       |
| spreading resistance       |          | renumbered diodes have no name.             | to the hand estimate within a factor of 2.  | misses, and the hrhc crossing (``doc/crossings.rst``).         |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR17. The single-stage pad | high     | With the well in each diode's port, the     | A second stage (RSER, small diodes), rows   | hbm_*_1kv at CORE, ``benches/kit_diodes.tcl`` outside CI       |
| misses 1 kV                |          | single-stage pad misses 1 kV on ND and PS.  | at CORE, the worst zap rerun on kit cards.  | (``doc/esd_pad.rst``), ``tests/kit_diodes.test``.              |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR18. Second-stage diodes  | high     | Small diodes' resistance makes CORE a       | Second-stage diodes under a fifth of RSER   | wells (pad_second_stage_wells), ``tests/well_port.test``,      |
| make CORE a divider        |          | divider, which a bare well would hide.      | at ss_hot, and a check for a bare well.     | ``tests/pad.test`` pad-fifth-\*, pad-hand-\* (ND listed).      |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR19. A 0.6 us path bench  | high     | A clamp that lets go at 0.65 us lifts CORE  | rc_clamp_hbm runs past the network's decay, | rc_clamp_hbm (rc_clamp_hold_1kv, rc_clamp_releases_1kv,        |
| misses an early release    |          | near 11 V after every path bench has ended. | with rows on hold, release and rail.        | rc_clamp_rail_after_1kv). Its 2 kV rows are listed.            |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR20. A feedback hold      | high     | With RC cut a hundredfold the chain still   | Feedback adds hysteresis only, so the hold  | Fault trigger_rc_hundredth on hbm_1kv_ps, and the rc_clamp_hbm |
| hides the RC / 100 fault   |          | fires, and a feedback hold hides it.        | scales with RC and the fault shows.         | hold and release rows.                                         |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR21. No bench passes      | medium   | CORE load behind RSER cuts the 915 MHz      | detector_rf drives the extracted pad and    | Not built: detector_rf, issue 22.                              |
| 915 MHz through RSER       |          | step, unseen by a 100 kHz wake bench.       | detector at both frequencies.               |                                                                |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR22. The CI fallback      | medium   | The fallback overran the CPU budget, and    | Separate 1 kV and 2 kV benches, all in CI,  | The hbm_* benches and the timed ``.ci/run``                    |
| drops the stretch rows     |          | dropping 2 kV leaves the stretch rows bare. | and a CPU budget per zap.                   | (``doc/esd_pad.rst``). Zap budget missed (listed), issue 20.   |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR23. Skew and ratio       | high     | A ratio and a skew each inside its own row  | Skew at most 15% and ratio within 1.25,     | Not built: decoder and decoder_ratio, issue 24, and the wake   |
| budgets exceed the margin  |          | read a 0 as a 1 when they come together.    | applied together over the mismatch samples. | bench's skew row, issue 26.                                    |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR24. Decoder and          | high     | Both act on one edge, in an order that      | The decoder latches at the rising edge and  | Not built: the Verilog and XSPICE agreement test and the wake  |
| correlator share an edge   |          | moves with corner, so bit 16 can be lost.   | the correlator shifts at the falling one.   | bench, issue 26.                                               |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR25. CI cannot hold       | high     | Release 1 leaves little CI time, and the    | One CI table in CPU minutes, release 1 cut  | Release 1 only: the timed ``.ci/run`` (``doc/esd_pad.rst``).   |
| release 2                  |          | receiver's zaps and wake runs need more.    | first, the wake run timed before drawing.   | Profile and wake timing, not built: issue 20.                  |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR26. A tailed detector    | high     | A tailed pair's source node follows         | A common-source rectifier with a replica    | Not built: detector_rf and ``calc/detector.tcl``, issue 22.    |
| pair rectifies unevenly    |          | 100 kHz, not 915 MHz, so the two disagree.  | and no tail, and a CORE load under 0.10 pF. |                                                                |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR27. A dead start-up path | high     | A loop without a start-up path starts       | Rows on the start time at two gmin values   | Not built: bias_startup and its two faults, issue 21.          |
| goes unseen                |          | anyway, through leakage and gmin.           | and on the start-up current, with faults.   |                                                                |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR28. A 1 V wake run has   | high     | A "c" extraction leaves the pad's diodes    | The receiver is extracted whole with "rc",  | Not built: wake-run timing at both amplitudes, issue 20,       |
| no netlist that finishes   |          | without well resistance, and 1 V stops.     | and the pad cut to 3 s per ms of carrier.   | ``wakeup_rx``, issue 25, the wake bench, issue 26.             |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR29. Release 1 cannot     | high     | Release 1 runs at least 170 zaps in CI,     | Each CI line is runs times measured CPU,    | Not built: the profiled clean-clone run and the 8 s zap,       |
| hold its zaps at 20 s      |          | which at 20 s each overrun its CPU share.   | with an 8 s zap and an 80-minute total.     | issue 20.                                                      |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR30. The wake step plan   | medium   | Step plans were judged on the detector      | Benches at reltol 1e-4 or tighter, and the  | Not built: step plan on the pad, issue 20, and on the          |
| was judged wrongly         |          | output against an unconverged default run.  | step plan judged on the rectified step.     | receiver, issue 26. The 1e-5 check, issues 21 to 24.           |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR31. The CORE wire cannot | medium   | A "c" extraction reads the CORE wire as     | Split withdrawn. The "rc" receiver carries  | Not built: the CORE load test of ``wakeup_rx``, issue 25.      |
| be measured                |          | 0 Ohm, so its load goes unmeasured.         | the wire, and a test holds the CORE load.   | detector_rf of issue 22 has no top-cell wire.                  |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
| DR32. HBM benches leave    | high     | Zap current on a long top rail lifts the    | Zaps on the whole "rc" receiver from its    | Not built: hbm_rx_ps to hbm_rx_nd and the test of the supply   |
| out the top rails          |          | receiver's VDD above the pad's.             | own pins, supply pins on the pad's straps.  | pins, issue 25.                                                |
+----------------------------+----------+---------------------------------------------+---------------------------------------------+----------------------------------------------------------------+
