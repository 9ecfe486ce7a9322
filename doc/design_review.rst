Design review
=============

This table lists the findings of the first design review of the plan (DR1 to
DR11) and the four cases of the second review (R2-1 to R2-4), each with its
failing case, severity, fix and the test or run that covers it. The DR numbers
come from the first review's schematic-level ngspice probes on the kit's
models, which carry no wire resistance, and the R2 numbers are estimates of the
second review, which ran no simulation. A row that is not covered yet names the
work that will cover it, and ``cosyguard:doc:design_review`` stays open in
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
     - Not covered yet: the hbm_ps to hbm_nd benches of the pad at both rises
       on all five corners (issue 4), with the chain of rc_clamp and
       ``calc/trigger.tcl`` (issue 3).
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
     - Not covered yet: the powerup bench of rc_clamp (issue 3) and of the
       pad (issue 4) at all five corners with a step of 1 ns or less, and
       the crossing study (issue 8).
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
     - Not covered yet: the ring check with its nested-ring cases and the
       ring_gap fault (issue 5).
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
       that the feedback cannot latch the clamp on a powered rail.
     - Not covered yet: rc_clamp with its hotplug bench (issue 3), and the
       HBM benches of the pad, which must finish a 1.5 us run with a single
       fall of GATE through VDD/2 after the peak (issue 4).
   * - DR5. The planned zap count does not fit in the CI time.
     - Signing off the pad needs about 80 zaps, plus 20 for every planted
       fault aimed at an HBM row. One schematic zap used 32 s of CPU, and a
       version with 300 wire resistors used 6 minutes. Two cores would need
       hours, and the limit is 60 minutes.
     - high
     - Splitting the paths into four benches lets a fault run its one path.
       Each zap on the extracted pad may use 20 s of CPU, a budget taken from
       the first extraction. The extracted network stays at a few hundred
       nodes, and CI must finish in 45 minutes on two cores.
     - Not covered yet: a timed run of ``.ci/run`` on two cores, with each
       bench's ``minutes`` set from the first extracted zap of the pad
       (issue 4).
   * - DR6. A gate on the HBM source misses an error in a bench's own network.
     - Suppose a pad deck defines its network locally and the resistor is
       typed as 15 kOhm. Only 67 mA reaches the pad and PS shows about 2.6 V.
       All 1 kV rows then pass, and hbm_source, which uses a correct network,
       still shows 0.667 A/kV.
     - medium
     - All HBM benches include the same subcircuit,
       ``benches/hbm_network.sp``. For each path a row checks that the peak
       current at 1 kV lies within 10% of 1 kV / 1.5 kOhm.
     - Not covered yet: hbm_source (issue 3), and the ``hbm_*_current`` rows
       of the pad with a patch that mistypes the resistor and must fail them
       (issue 4).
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
     - Not covered yet: the fingers bench with its cases of a three-finger
       netlist with unequal currents in both orders, an empty netlist and a
       garbled one (issue 6).
   * - DR8. The zap-metal check shared the current equally among the fingers.
     - On a 10-finger clamp a 0.70 um strap gets 10.5 um/A for an equal share
       of 66.7 mA and passes. The stretch row tolerates a 20% spread, under
       which the busiest finger takes 80 mA, and the strap falls to
       8.75 um/A.
     - medium
     - Finger straps are rated at the largest share measured by the fingers
       bench for the clamp, and at the split of the extracted resistance for
       a diode array. Without that input the check fails.
     - Not covered yet: the zap-metal check with a case at 10.5 um/A by 1/N
       and a recorded 20% spread, which must fail (issue 6).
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
       terminal of the diode and clamp sample cells at hrhc. Not covered yet: the slow corner on the hrhc extraction in the
       crossing study (issue 8).
   * - DR11. Counting RTRIG in drawn squares is 9% off.
     - The kit model gives the resistor an effective width of 0.634 um, so
       250 squares drawn at 0.69 um make 544 kOhm instead of 500 kOhm. At
       ff_cold this puts 0.535 V across RTRIG during the ramp.
     - low
     - RTRIG is computed from the model's effective width.
     - Not covered yet: rc_clamp and ``calc/trigger.tcl``, with a test of the
       calculated RTRIG against the extracted value (issue 3).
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
     - Before the 6.5 V row judges vcore, the post step of each HBM bench
       adds to it the diode's spreading drop at the peak current, estimated
       from the well and diffusion sheet resistances. Both diode generators
       place a tap stripe between neighbouring fingers. With the stripes,
       ``tclsh calc/contacts.tcl`` estimates 0.43 Ohm (0.61 Ohm at hrhc)
       for the pad-size DUP and 1.98 Ohm for the pad-size DDN at low
       injection, which is 1.3 V at the 1 kV peak on the NS and ND paths.
     - The tap stripes are drawn in the diode sample cells, which ``make``
       builds and ``signoff run signoff/primitives.toml`` checks. The
       estimate is covered by ``calc/contacts.tcl`` with
       ``tests/contacts.test``. Not covered yet:
       the post step of the hbm_ps to hbm_nd benches of the pad (issue 4).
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
     - Not covered yet: hbm_source (issue 3).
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
       several clock phases, and report the worst case.
     - Not covered yet: the receiver (release 2).
