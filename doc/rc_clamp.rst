RC-triggered rail clamp
=======================

``rc_clamp`` shunts an HBM zap from VDD to VSS through a 3 mm
``nfet_g5v0d10v5`` and stays off on a powered rail. A timer started by a
fast edge on VDD holds the clamp on until the charge left in the HBM network
can no longer lift the rail, and then releases it once. The pad cell
``esd_pad`` will use it between its rails, and you can place it between the
rails of any other 3.3 V pad.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 3.3 V rail, the clamp's drain
   * - VSS
     - supply
     - ground rail and p-substrate, the clamp's source and body

The nets GATE, TRIG, VPK, N1, N2 and K are labelled in the layout, so that
a bench can probe them as ``v(xdut.gate)`` after extraction.

Circuit
-------

The schematic is ``schematics/rc_clamp.spice``.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - XMCLAMP
     - nfet, 128 x 23.5 um, L = 1 um
     - shunts the zap current from VDD to VSS
   * - XMP3, XMN3
     - pfet 1200 um / 0.5 um, nfet 10 um / 1 um
     - INV3, drives GATE; the pull-up is strong for turn-on
   * - XMP2, XMN2
     - pfet 20 / 0.5 from VPK, nfet 40 / 0.5
     - INV2, drives N2
   * - XMPL
     - pfet 1 / 20, gate on VSS
     - holds N2 at VDD while the clamp is idle
   * - XMP1, XMN1
     - pfet 10 / 0.5 from VPK, nfet 1 / 4
     - INV1, reads TRIG
   * - XMN1B, XMNS
     - nfet 4 / 0.5 in series, XMNS gated by N2
     - lower the threshold of INV1 while the clamp is idle
   * - XMPF
     - pfet 1 / 2 from VPK, gate N2
     - holds N1 high while the clamp is on
   * - XMPK, XCPK
     - pfet 200 / 0.5 as a diode, MIM 47.0 x 47.4 um (about 4.4 pF)
     - held supply VPK of the timer and of INV1 and INV2
   * - XRTRIG, XCTRIG
     - ``res_xhigh_po_0p69`` of 634 um, MIM 15.8 x 15.8 um
     - hold timer, RC about 1 us
   * - XCKICK, XRKICK, XMNK
     - MIM 15.8 x 15.8 um, 63.4 um of ``res_xhigh_po_0p69``, nfet 80 / 0.5
     - edge kick, holds N2 low for about 100 ns after a fast edge

Operation
---------

On a fast edge the kick capacitor lifts K, and XMNK holds N2 at VSS while
the rail rises, so XMP3 drives GATE up with the rail from the first
nanosecond. INV1, supplied from VPK, sees TRIG held low by XCTRIG, so N1
rises and XMN2 takes over from the kick. The clamp then holds the rail at
about 3.5 V at 1 kV.

During the hold the network's current decays with its 150 ns time constant,
and the clamp pulls the rail down to about 1 V within 0.6 us. A timer and a
comparator supplied from the rail would then see TRIG close to the rail and
release while 50 V still sit on the network's 100 pF. The timer and INV1 and
INV2 are therefore supplied from VPK, which XMPK charges to the peak of the
rail and which XCPK holds while the rail collapses. TRIG charges from VPK
through XRTRIG. While N2 is low only the weak XMN1 pulls N1 down against XMP1
and XMPF, so N1 falls only late in the charge of TRIG. N2 then rises to VPK,
above the collapsed rail, XMP3 turns off and XMN3 pulls GATE down once. In
the runs below the hold is 1.36 to 2.04 times the RC that
``calc/trigger.tcl`` gives for each corner's passives. The plan asked for an
upper threshold of at least 77% of the supply, a hold of at least 1.47 RC,
and ff_hot falls short of that at 1.36 RC. The hold that matters is held by
the row ``rc_clamp_hold_1kv`` against 0.93 us, and it is met at every
corner. That limit is later than the 0.80 us (``release_time`` of
``tclsh calc/trigger.tcl``) after which the network's charge can no longer
lift the rail past 6.5 V less the second stage's drop.

On a slow supply ramp the clamp does not fire, because TRIG follows VPK, K
stays near VSS, and XMN1B with XMNS keeps N1 low. While the supply is still
too low for the inverters to switch, XMPL cannot hold N2 at VDD, GATE
follows the rail and the clamp conducts microamperes, most at 85 C with fast
transistors, so a harvester that charges the rail with less current stalls
there. After a hot plug onto a 3.3 V supply the clamp turns on and releases
after the same hold. On a lower supply, a hot plug with fast nfets and slow
pfets can leave it on.

Layout
------

``layout/rc_clamp.tcl`` draws the cell from the project's generators: the
clamp with ``clamp_nfet`` (2 rows of 8 blocks of 8 fingers, 14 um buses),
every other transistor with ``mos_array``, and the two resistors and three
MIM capacitors with the kit's own device generators. The capacitors sit over
the clamp. The pfets on VDD and the pfets on VPK sit in separate n-wells, each
group inside its own p+ latch-up ring. The VDD and VSS ports are labelled on
14 um metal3 plates over the clamp's drain and source joins. The cell is
135 um by 219 um, 29660 um2, and passes signoff's DRC in Magic and KLayout
and LVS with sizes.

Figures
-------

The figures below are from ``signoff run signoff/esd_pad.toml`` on the
extracted layout (parasitics "c"), at the five corners of the specification.
The HBM figures are the worse of the 2 ns and the 10 ns rise of the shared
network, and ``benches/release.tcl`` reads the hold and the releases from the
rail and GATE waveforms.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Rail peak at 1 kV (V)
     - 5.5
     - 3.48
     - 3.33
     - 3.82
     - 3.13
     - 3.70
   * - Hold at 1 kV (us)
     - at least 0.93
     - 1.61
     - 1.55
     - 1.28
     - 2.09
     - 1.80
   * - Releases at 1 kV
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Rail after the release at 1 kV (V)
     - 5.5
     - 0.67
     - 0.73
     - 0.91
     - 0.56
     - 0.51
   * - Delivered peak current at 1 kV (A)
     - 0.600 to 0.733
     - 0.654 to 0.679
     - 0.654 to 0.680
     - 0.654 to 0.679
     - 0.654 to 0.681
     - 0.654 to 0.678
   * - Power-up peak current, linear 0 to 3.3 V ramp in 10 us (uA)
     - 10
     - 4.26
     - 4.35
     - 3.97
     - 4.70
     - 7.32
   * - Supply current 30 us after a hot plug (nA)
     - 50
     - 1.16
     - 0.67
     - 9.15
     - 0.68
     - 27.3

An exponential supply rise with a 10 % to 90 % time of 10 us exceeds the
10 uA row at ff_hot.

At 2 kV, a stretch level, the rail peaks at 5.79 V at ss_hot against 5.5 V,
and at ss_hot the clamp releases twice, first at 0.92 us against the 1.0 us
of its stretch row. The other corners release once, after 0.97 to 1.41 us.
These misses are listed in ``signoff/pending``. The pad's leakage bench in
``signoff run signoff/esd_pad.toml``, on the extracted pad that holds this
clamp, reads 0.48 nA at tt and 26.9 nA at ff_hot (``doc/esd_pad.rst``); the
same 3 mm clamp alone draws 18.9 nA at ff_hot in the row clamp_ioff_hot of
``signoff/primitives.toml``.

The bench ``hbm_source``, which holds the network's rise, peak and duration,
drives a short and instantiates no cell, and signoff does not run such a
bench. ``tests/hbm_source.test`` runs it in ngspice and holds its figures to
the rows: 0.679 and 0.656 A/kV, rises of 2.05 and 9.86 ns and decay times of
145 and 141 ns for the fast and the slow network.
