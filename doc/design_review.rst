Design review
=============

This table lists every finding of the design review of the plan, each with
its failing case, severity, fix and the test or run that covers it. The first
review gave DR1 to DR11 from schematic-level ngspice probes on the kit's
models, which carry no wire resistance. The second review gave R2-1 to R2-4 as
estimates and ran no simulation. The third and fourth rounds gave DR12 to
DR22. The third round checked its figures with short ngspice runs on the kit's
models, and the fourth round's figures rest on a probe of the pad-size
primitives on signoff's "rc" extraction and on DC runs of the kit's ngspice
model set. A row that is not covered yet names the work and the issue that
will cover it, and ``cosyguard:doc:design_review`` stays open in
``signoff/pending`` until every row names a test or run in the tree.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1. On a 2 ns HBM edge the rail overshoots before the clamp is on.
     - A 1 kV PS zap comes through the 1.4 uH network (2 ns rise) into a 3 mm
       clamp driven by a conventional 10x taper. At 0.65 ns VDD is already at
       7.0 V and GATE
       has not reached 1 V. Over the corners PAD peaks between 7.0 and 7.9 V,
       whereas a 10 ns rise gives 5.0 to 5.6 V. The clamp is wide enough,
       because tying its gate to VDD gives a 4.6 V peak.
     - high
     - Each path bench applies both rises, 2 ns and 10 ns, and reports the
       higher peak. The trigger chain is skewed toward turn-on and sized to
       start unpowered, so that GATE is up in about 0.4 ns. The hand
       calculation sets the turn-on time against how fast the rail climbs.
     - For the clamp alone: the rc_clamp_hbm bench in
       ``signoff/esd_pad.toml`` zaps the extracted rc_clamp at both rises on
       all five corners, and its row ``rc_clamp_peak_1kv`` holds the rail
       (3.82 V at most). ``calc/trigger.tcl`` budgets the turn-on, and
       ``tests/trigger.test`` holds its rail peak against the bench. For the
       pad: the hbm_ps_1kv to hbm_nd_1kv and hbm_ps_2kv to hbm_nd_2kv benches
       at both rises on all five corners in ``signoff/esd_pad.toml``, whose
       1 kV rows are met (5.77 V at most, ND at ss_hot, in the CI run of
       commit e61d6bc).
   * - DR2. The power-up current includes the chain's own switching.
     - At ff_cold on a 10 us ramp the chain toggles at about 1.1 V on VDD, and
       GATE drops from 0.2 V within 15 ns. Through the clamp's 1 pF of
       gate-drain capacitance this draws 13 to 15 uA, and INV2's crowbar
       current raises the peak to 13 to 19.5 uA (limit 10 uA). Bounding the
       voltage across RTRIG limits only the channel current. With a 10 pF
       core load on the rail the row would also count 3.3 uA that belongs to
       the core.
     - high
     - The row measures all current entering the VDD pin of the pad cell, and
       no core load is attached. With the skewed chain, or a series resistor
       in INV3's pull-down, the probes stayed at 3 to 4 uA. The hand
       calculation reports the displacement part next to the measured peak.
     - The powerup bench of the extracted rc_clamp at all five corners with
       a step of 1 ns at most, against the row powerup_clamp (7.32 uA at
       most), and ``calc/trigger.tcl`` with ``tests/trigger.test``, which
       prints the displacement share. Not covered yet: the powerup bench of
       the whole pad, whose "rc" extraction is too slow for the ramp (a
       listed miss), and the crossing study (issue 8).
   * - DR3. A closed latch-up ring can hide an opened device ring.
     - The ring_gap patch breaks the n+ ring of DUP. The closed p+ latch-up
       ring still surrounds DUP, so a check satisfied by any closed ring
       counts no unenclosed device, ring_closure passes and the fault goes
       unseen. Removing the latch-up ring for the sake of the fault would
       make the design worse.
     - high
     - Only the innermost tap ring of the device's own well type can enclose
       it, and that ring must be closed. Rings further out do not count. A
       ring-shaped tap without a hole is reported as unenclosed.
     - ``checks/rings.py``, run by the command bench ``rings`` of
       ``signoff/esd_pad.toml`` on the built pad and rail clamp for the row
       ring_closure, with ``tests/rings.test``: nested rings where only the
       inner one is open, of the same and of the other type
       (rings-nest-nfet-same, rings-nest-pd2nw-same, rings-nest-pd2nw-other,
       rings-nest-pw2nd-other), a pw2nd diode inside only an n+ ring
       (rings-pw2nd-n-ring), and the built pad with one DUP ring opened
       inside its closed latch-up ring (rings-pad-ring-gap); and the
       ring_gap fault in ``signoff/esd_pad.toml``.
   * - DR4. An RC trigger without feedback turns the clamp off too early, and
       the run aborts.
     - At ss_hot with low passives the trigger RC is 0.65 us, and the clamp
       turns off near 0.45 us, when 78 mA is still flowing and the 100 pF
       still holds 117 V. PAD
       jumps back to 3.9 to 5.2 V, TRIG and GATE are left high over the
       collapsing rail, and at 1.2 us ngspice quits with "Timestep too
       small". A run that does not finish fails all four HBM rows.
     - medium
     - A feedback path keeps the clamp on while the charge left in the
       network could still push the rail above 6.5 V (about 0.9 us after a
       1 kV edge), and then lets it go once. The hotplug_release row shows
       that the feedback cannot latch the clamp on a powered rail. DR20
       revised the hold. The feedback now adds hysteresis only, and the
       clamp is released when TRIG passes at least 77% of the rail, so the
       hold is timed by RC.
     - The hotplug bench of rc_clamp (row hotplug_release) and the
       rc_clamp_hbm bench with its rows rc_clamp_hold_1kv,
       rc_clamp_releases_1kv and rc_clamp_rail_after_1kv, each at all five
       corners on the extracted layout, with ``tests/release.test`` for the
       post step. The pad's path benches end at 0.6 us for their CPU cost
       (a listed miss), so rc_clamp_hbm is what holds the release.
   * - DR5. The planned zap count does not fit in the CI time.
     - Signing off the pad needs about 80 zaps, plus 20 for every planted
       fault aimed at an HBM row. One schematic zap used 32 s of CPU, and a
       version with 300 wire resistors used 6 minutes. Two cores would need
       hours, and the limit is 60 minutes.
     - high
     - Splitting the paths into four benches lets a fault run its one path.
       Each zap on the extracted pad may use 20 s of CPU, a budget taken from
       the first extraction. The extracted network stays at a few hundred
       nodes, and CI must finish in 45 minutes on two cores. DR22 later made
       the 1 kV and 2 kV zaps separate benches and holds the 20 s zap before
       the receiver is drawn.
     - The timed run of ``.ci/run`` on two cores in ``doc/esd_pad.rst``. With
       the KLU solver on most paths, a looser vntol and the ring contacts of
       the rail clamp spaced out, a zap on the pad's "rc" extraction took 3 to
       19 s in that run, but 22 s on ND in an earlier run, so the budget is
       listed. The extracted network holds about 1,200 nodes, not a few
       hundred.
   * - DR6. A gate on the HBM source misses an error in a bench's own network.
     - Suppose a pad deck defines its network locally and the resistor is
       typed as 15 kOhm. Only 67 mA reaches the pad and PS shows about 2.6 V.
       All 1 kV rows then pass, and hbm_source, which uses a correct network,
       still shows 0.667 A/kV.
     - medium
     - All HBM benches include the same subcircuit,
       ``benches/hbm_network.sp``. For each path a row checks that the peak
       current at 1 kV lies within 10% of 1 kV / 1.5 kOhm.
     - ``benches/hbm_network.sp``, included by rc_clamp_hbm, whose row
       rc_clamp_current_1kv holds the delivered peak, and by hbm_source, which
       ``tests/hbm_source.test`` runs and compares with 1 kV / 1.5 kOhm,
       because signoff does not run a bench without a cell (a 'tool:' row in
       ``signoff/pending``). The ``hbm_*_current`` rows of the pad are met in
       ``signoff/esd_pad.toml`` (0.652 to 0.684 A). The patch
       ``tests/faults/hbm_network_15k.patch`` types the network's resistor as
       15 kOhm, and the four faults hbm_network_15k_ps to hbm_network_15k_nd
       of ``signoff/esd_pad.toml`` must fail the four hbm_*_current rows.
   * - DR7. No finger current can be read from the extracted netlist.
     - All 150 clamp fingers sit on shared stripes of a single VDD net and a
       single VSS net. Extraction assigns its own numbers to the net pieces
       and to the devices, so no vector belongs to one finger. The deck fails
       and spread_pct is not produced.
     - medium
     - The fingers bench is a command bench. It inserts a 0 V source into
       each finger's source connection in ``$SIGNOFF_NETLIST``, runs the PS
       zap, and requires the finger currents to sum to the VSS current within
       1%.
     - ``benches/fingers.tcl``, the command bench ``fingers`` of
       ``signoff/esd_pad.toml`` at all five corners for the stretch row
       finger_spread, with ``tests/fingers.test``: a three-finger netlist
       with unequal currents in both orders (fingers-spread-largest-first,
       fingers-spread-largest-last), the sum
       just inside and just past 1%, an empty and a garbled netlist, no
       finger, and a finger with no VSS terminal.
   * - DR8. The zap-metal check shared the current equally among the fingers.
     - On a 10-finger clamp a 0.70 um strap gets 10.5 um/A for an equal share
       of 66.7 mA and passes. The stretch row tolerates a 20% spread, under
       which the busiest finger takes 80 mA, and the strap falls to
       8.75 um/A.
     - medium
     - Finger straps are rated at the largest share measured by the fingers
       bench for the clamp, and at the split of the extracted resistance for
       a diode array. Without that input the check fails.
     - ``checks/zap_metal.py``, run by the command bench ``zap_metal`` of
       ``signoff/esd_pad.toml`` at all five corners for zap_metal_1kv and
       zap_metal_2kv, with ``tests/zap_metal.test``: ten fingers strapped
       0.70 um wide read 8.75 um/A at a recorded largest share of 80 mA
       (zap-dr8-measured) where 1/N of the 667 mA zap would give 10.49 um/A
       (zap-dr8-mean), and a currents file without the share fails
       (zap-input-no_share). The bench measures each corner's shares on that
       corner's extracted netlist with the rewrite of ``benches/fingers.tcl``.
   * - DR9. A tail mirror wrong by a factor of 4 can stay inside the window.
     - With a 20 nA tail, or 16 to 24 nA across the corners, a factor of 4
       gives 64 to 96 nA. That is within 10 to 100 nA, so comparator_bias
       still passes and the tail_mirror_4x fault is not detected.
     - medium
     - The fault scales the mirror by 4 in the direction that takes the
       designed current out of the window at all corners. The bias itself is
       not changed for the sake of the fault.
     - Not covered yet: the tail_mirror_4x fault at all corners on the
       receiver (release 2), built from cc_mirror (issue 9).
   * - DR10. Only typical wire and contact resistance is ever simulated.
     - For a 2 kV PS zap at ss_hot, Magic's typical values of 185 Ohm per n+
       contact and 585 Ohm per p+ contact give a 1.04 Ohm path and a 6.36 V
       peak. With the high-resistance variant these become 1.51 Ohm and
       7.0 V. The CI corners vary the resistor and capacitor models but not
       the extracted wire and contact resistance.
     - low
     - Contact counts are chosen for the high-resistance (hrhc) values. The
       crossing study also runs the slow corner on an ``ngspice(hrhc)``
       extraction.
     - The sizing is covered by ``calc/contacts.tcl`` with
       ``tests/contacts.test``, which give the contact resistance of each
       terminal of the diode and clamp sample cells at hrhc. Not covered yet:
       the slow corner on the hrhc extraction in the crossing study
       (issue 8).
   * - DR11. Counting RTRIG in drawn squares is 9% off.
     - The kit model gives the resistor an effective width of 0.634 um, so
       250 squares drawn at 0.69 um make 544 kOhm instead of 500 kOhm. At
       ff_cold this puts 0.535 V across RTRIG during the ramp.
     - low
     - RTRIG is computed from the model's effective width.
     - ``calc/trigger.tcl`` computes RTRIG with the model's effective width,
       and ``tests/trigger.test`` holds it against a run of the kit's model
       and against the resistor of the extracted rc_clamp
       (trigger-extracted-rtrig).
   * - R2-1. The diode's own series resistance is left out of the 6.5 V
       judgement.
     - Held for the plan as written. In a 1 kV PS zap DUP carries 0.667 A,
       and with PAD at 5.0 to 5.8 V in the probes the remaining 0.7 V allows
       about 1 Ohm. Six 1 um by 50 um fingers in n-well of roughly
       1.7 kOhm per square, untapped between fingers, give about 25 Ohm at
       low injection. Even a tenth of that, 2.5 Ohm, adds 1.7 V and puts the
       core side at 6.7 to 7.5 V, while the row reports no more than 5.8 V.
       DDN is exposed in the same way on NS and ND.
     - high
     - Both diode generators place a tap stripe between neighbouring
       fingers. The plan first had the post step of each HBM bench add the
       estimated spreading drop to vcore, and DR16 and DR17 revised that.
       No deck adds a spreading resistance by hand, because signoff's "rc"
       extraction already carries the well resistance in each diode's
       well-side port. A second stage keeps the primary diodes' drop away
       from CORE.
     - The tap stripes are drawn in the diode sample cells, which ``make``
       builds and ``signoff run signoff/primitives.toml`` checks. The spreading
       estimate is held against the extraction by the test named under DR16.
       The HBM path benches of the pad read CORE on the "rc" extraction in
       ``signoff/esd_pad.toml``.
   * - R2-2. A single rise-time figure does not prove a 2 ns source.
     - Held for the plan as written. hbm_source simulates both networks, yet
       it reports one rise_ns and the row allows anything from 2 to 10 ns.
       A typing error in the fast network's inductance that stretches its
       rise to 5 ns passes whichever rise is reported, and the peak current
       is still within 10%. Because the pad benches use the same network,
       no true 2 ns edge is ever applied, and a slow chain could pass
       hbm_1kv_ps yet fail a real 2 ns zap.
     - medium
     - hbm_source reports the fast and the slow rise as separate figures and
       fails unless they are 2 ns and 10 ns, each within 10%.
     - hbm_source prints the fast and the slow rise apart, and the project's
       rows hbm_source_fast_rise and hbm_source_slow_rise hold each within
       10%. Signoff does not run a bench without a cell, so
       ``tests/hbm_source.test`` runs the deck and holds its figures to the
       rows, and the rows stay open as 'tool:' rows.
   * - R2-3. Nothing in the receiver generates its bias current.
     - Held for the plan as written. The comparator tail mirrors an input
       current that no block supplies. If the bench drives a bias pin from
       an ideal 30 nA source, the tail shows about 30 nA at every corner and
       comparator_bias passes, although nothing on the tag drives that pin.
       Supplying it with a resistor from VDD would take about 80 MOhm, some
       40,000 squares.
     - high
     - The receiver contains its own bias reference with a start-up circuit,
       and comparator_bias and rx_current_total are measured with no sources
       other than those on VDD, VSS and PAD.
     - Not covered yet: the receiver (release 2).
   * - R2-4. The wake-up rows leave the signal and the bit clock undefined.
     - Held for the plan as written. Carrier frequency, amplitude and bit
       rate are unspecified, and no block produces the clock for the 16-bit
       shift register. A bench using a 1 MHz carrier at 1 V, sampled at
       mid-bit by an ideal clock, passes both wake rows, yet a 20 mV signal
       at 868 MHz would not wake the tag. A clock that samples near the bit
       edges reads wrong bits and misses the pattern.
     - high
     - Before the receiver is sized, the carrier frequency, the minimum
       amplitude, the bit rate and the bit clock's source and tolerance are
       written down. The wake benches run at that minimum amplitude and over
       several clock phases, and report the worst case. The plan now states
       these values, and DR12 revised the clock. The receiver is self-clocked
       by pulse-width coding and decides each bit with a ratiometric decoder,
       so the wake bench runs at the bounding pairings of amplitude and rate
       instead of over clock phases.
     - Not covered yet: the receiver (release 2).
   * - DR12. A fixed-delay strobe misreads bits when the sender's rate is
       10% off.
     - A 0 sent at 0.9 kbit/s leaves the carrier on for 278 us, and a 1 sent
       at 1.1 kbit/s leaves it on for 682 us. A strobe placed anywhere from
       350 to 650 us gets both right only for an edge skew d between -32 and
       +72 us. With a 1 V carrier the detector's source node recovers
       slowly, d grows to about +80 us, and a 0 at 0.9 kbit/s is read as a
       1.
     - high
     - A ratiometric bit decoder takes the place of the strobe. It compares
       the on-time of each bit with its off-time, which tolerates a skew of
       up to 25% of the bit at any rate. The wake bench prints d, and the
       project's own row limits it to 20%.
     - Not covered yet: the decoder bench at 0.9 and 1.1 kbit/s with a 20%
       skew applied, and the skew that the wake bench prints, both on the
       receiver (release 2).
   * - DR13. A strobe timed by a current charging a capacitor drifts out of
       its window over the corners.
     - The delay is C V / I. The MIM capacitance ranges from 0.89 to 1.11 of
       nominal, and a self-biased current grows 1.54 times between -40 C
       and 85 C. The delays at ff_cold and ss_hot then differ by a ratio of
       1.92, beyond the 1.86 that a strobe window from 35% to 65% of the bit
       can absorb. A bench of the strobe block by itself would also need an
       ideal current source.
     - high
     - The ratiometric decoder of DR12 is used here too. Its decision depends
       on a mirror ratio alone, and every block bench contains the bias
       reference.
     - Not covered yet: the decoder bench, including the bias reference, at
       all five corners, on the receiver (release 2), with its mirrors drawn
       by cc_mirror (issue 9).
   * - DR14. The wake bench took far more CPU time than the plan allowed.
     - A stand-in detector of 17 MOSFETs used about 160 us of CPU for each
       time point, and loading the kit library took 9.8 s. A wake run of 34
       to 41 ms that starts with a 1 ms ramp and carries a 1 MHz carrier has
       0.7 to 0.8 million points, about 2 minutes each. Together, 20 such
       runs need 40 CPU minutes, while the plan allowed 7.
     - high
     - The wake bench drops the carrier to 100 kHz, which is 100 cycles per
       bit, and starts without a ramp or a random prefix. CI runs it twice
       per corner, once at each extreme pairing of amplitude and rate. The
       other pairings and the ramp move to the crossing run, and the run
       time is budgeted from the first measurement on the extracted
       receiver.
     - The timed run of ``.ci/run`` on two cores in ``doc/esd_pad.rst``.
       Not covered yet: the wake bench timed on the extracted receiver
       (release 2).
   * - DR15. A bias reference could pass its row only because the start-up
       path had not yet turned off.
     - When a 10 us ramp ends, a start-up path coupled through 100 fF still
       delivers 33 nA. That current on its own falls within the 10 to
       100 nA window, so a reference that dies after the ramp would still
       pass. The slow ramp of a harvested supply had not been simulated.
     - medium
     - The bench reads icomp_na twice, 10 ms and 20 ms after the ramp ends,
       for a 10 us and for a 100 ms ramp, and the lower of the readings is
       judged. It also prints the start-up current, which the project's own
       row requires to be close to zero.
     - Not covered yet: the rx_current bench and the tail_mirror_4x fault,
       both on the receiver (release 2).
   * - DR16. The spreading resistance was one nominal value at every corner,
       and no deck could read the diode current.
     - Between 27 C and 85 C the kit's well resistor model gains 22%, and
       the hrhc variant of Magic's n-well has 1350 Ohm per square where the
       typical one has 950. A 0.8 Ohm estimate is therefore 0.12 V low at
       ss_hot and 0.39 V low in the hrhc crossing. Extracted netlists also
       renumber their devices, so a deck has no name by which to read the
       current of a diode.
     - medium
     - DR17 replaced this fix. The "rc" extraction of signoff already puts
       Magic's well resistance between each diode and its well terminal, so
       the decks add no resistance of their own. The hand estimate must agree
       with the extraction within a factor of 2, and the hrhc crossing bounds
       how far a hot well moves the result. Behind the second stage, the
       primary diodes' resistance can only affect CORE through the DR18
       divider.
     - The tests ``contacts-extract-diode_pw2nd_pad`` and
       ``contacts-extract-diode_pd2nw_pad`` in ``tests/contacts.test`` compare
       the extended spreading estimate of ``calc/contacts.tcl`` with the well
       part of the "rc" extraction that ``calc/well_extract.tcl`` reads. Both
       miss the factor of 2 (the extraction is 2.17 and 2.57 times the
       estimate) and are listed as misses in ``signoff/pending``. Not covered
       yet: the hrhc crossing (issue 8).
   * - DR17. Counting the primary diodes' resistance makes the single-stage
       pad miss the 1 kV row.
     - In signoff's "rc" extraction each diode's port carries Magic's well
       resistance, 4.9 Ohm for DDN. A probe with the clamp gate held to VDD
       through 1 Ohm gave 8.9 to 9.4 V on ND and 6.6 to 7.0 V on PS across
       the five corners. The wiring alone plus a spreading resistor entered
       by hand had given 7.7 to 8.3 V on ND. On top of this, the kit's
       ngspice model set gives pw2nd a series resistance of 981 Ohm um2 over
       the area, which is missing from signoff's model set. Growing DDN
       until the row is met would push PAD beyond 1 pF.
     - high
     - A second stage is added, RSER from PAD to CORE with small diodes at
       CORE, and the core-side figure is read at CORE. The worst case is
       simulated a second time with the kit's ngspice diode cards.
     - The path benches of ``signoff/esd_pad.toml`` read CORE on the
       "rc" extraction of the two-stage pad, and
       ``benches/kit_diodes.tcl`` repeats the worst zap with the kit's ngspice
       diode cards; both figures are in ``doc/esd_pad.rst``.
   * - DR18. The series resistance of the second-stage diodes makes CORE a
       divider.
     - Take ND at ss_hot with a 4 um2 DDN2 (245 Ohm) and 200 Ohm of RSER. At
       10 mA the diode holds CORE 3.3 V under VSS, which puts about 7.4 V
       between VDD and CORE, and a 2 um2 DDN2 makes it 8.2 V. An extraction
       that dropped the well resistance of the small diodes would show about
       5 V and let a failing part through.
     - high
     - DDN2 and DUP2 are 12 to 16 um2 with about 500 Ohm in front of them,
       which the probe put at 5.4 to 5.6 V. At ss_hot their series
       resistance must stay below one fifth of RSER. The hand calculation
       includes the divider, and a bench fails if a second-stage diode comes
       out of extraction without well resistance.
     - The hbm_nd_1kv and hbm_ps_1kv benches of ``signoff/esd_pad.toml``
       on the extracted pad, and the command bench
       ``wells`` with its row ``pad_second_stage_wells``, which fails when a
       second-stage diode extracts without its well resistance, and
       ``calc/pad.tcl`` with ``tests/pad.test``, which solve the divider and
       hold DUP2 (31.4 Ohm) and DDN2 (35.5 Ohm) under a fifth of RSER at
       ss_hot. One case is a listed miss: the ND hand figure falls 20% short
       of the bench.
   * - DR19. A path bench that stops at 0.6 us cannot see an early release.
     - If the clamp lets go at 0.65 us at ss_hot, some 13 V remain on the
       100 pF. The rail is then pushed towards diode breakdown and CORE
       approaches 11 V. Every path bench has already ended at 0.6 us with a
       peak near 5 V, so none of them shows it.
     - high
     - A separate bench, rc_clamp_hbm, runs for 1.5 us at every corner, both
       levels and both rises. Its rows in the project's own configuration
       demand that the clamp holds until the network has decayed to the
       release level (0.93 us at 1 kV), that it releases once, and that the
       rail afterwards stays below 6.5 V minus the drop of the second stage.
       The tool row in the pending list names it as the stand-in.
     - rc_clamp_hbm runs 4 us at every corner, both levels and both rises,
       with the rows rc_clamp_hold_1kv, rc_clamp_releases_1kv and
       rc_clamp_rail_after_1kv at 1 kV and stretch rows at 2 kV, and it is
       the stand-in that the 'tool:' row of the pad's 0.6 us path benches
       names.
   * - DR20. A trigger held by feedback does not fail the RC / 100 fault.
     - Cutting RC to 6.4 to 15 ns still lets the chain fire on the rising
       and the falling edge, since TRIG cannot follow the rail. If the
       feedback keeps the clamp on for as long as the rail is high, the
       hold does not change, PS at CORE remains close to 5.2 V and the fault
       escapes.
     - high
     - The feedback provides hysteresis and nothing more. Release happens
       once TRIG rises above an upper threshold set at 77% of the rail or
       higher, which gives a hold of 1.45 RC or longer. The plan had the
       patch reduce CTRIG by 100 with RTRIG left alone. The planted patch
       cuts each of RTRIG and CTRIG to about a tenth, as the faults issue
       asks, and states this.
     - The trigger of rc_clamp releases on the RC timer, supplied from its
       held supply VPK, and the rc_clamp_hbm rows hold it. The
       trigger_rc_hundredth fault of ``signoff/esd_pad.toml`` must fail
       hbm_1kv_ps.
   * - DR21. No bench passed 915 MHz through RSER.
     - With RSER at 500 Ohm, any CORE load over 0.17 pF brings the pole
       under 1.83 GHz, and more than 20% of the detector's step is lost at
       915 MHz. The wake bench runs at 100 kHz and cannot show this.
     - medium
     - The detector_rf bench feeds the extracted pad and detector at PAD
       from a 50 Ohm source at both carrier frequencies. RSER is chosen
       against the CORE load taken from the extraction.
     - Not covered yet: detector_rf on the receiver (release 2).
   * - DR22. The fallback plan for CI was still over budget and dropped the
       stretch rows.
     - The pad needs 140 zaps, which at 43 s each come to 100 CPU minutes,
       more than the 90 available to the entire run. Skipping the 2 kV
       transients instead would leave the stretch rows without a figure,
       and the specification does not permit that.
     - medium
     - Separate benches run the 1 kV and the 2 kV zaps, and the locked figure
       names were changed to match, so an HBM fault costs ten zaps. Before
       the receiver is drawn, a single zap on the first extracted two-stage
       pad must take no more than 20 s. All stretch rows remain in CI.
     - The 1 kV and 2 kV benches of the pad are separate and all run in CI,
       and the timed run of ``.ci/run`` on two cores is in
       ``doc/esd_pad.rst``. The 20 s budget is not held in every run (see
       DR5).
