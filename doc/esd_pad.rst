Protected antenna pad
=====================

``esd_pad`` is the antenna pad of the tag with its ESD protection. A primary
diode pair at PAD carries a zap to the rails, the rail clamp ``rc_clamp``
carries it between the rails, and a second stage of a series resistor and a
small diode pair keeps the primary diodes' own drop away from CORE, where the
receiver input connects.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - PAD
     - inout
     - bond pad on metal5 with its passivation opening; the antenna connects here
   * - CORE
     - inout
     - protected node behind the second stage; the receiver input connects here
   * - VDD
     - supply
     - 3.3 V rail of the tag
   * - VSS
     - supply
     - ground rail, tied to the p-substrate

Circuit
-------

The schematic is ``schematics/esd_pad.spice``.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device and size
     - Connection
   * - DUP
     - ``diode_pd2nw_05v5``, 10 fingers of 0.85 um by 30 um, 255 um2
     - anode PAD, cathode VDD
   * - DDN
     - ``diode_pw2nd_05v5``, 10 fingers of 0.85 um by 30 um, 255 um2
     - anode VSS, cathode PAD
   * - RSER
     - ``res_high_po_5p73``, 7.7 um long, about 500 Ohm at tt
     - PAD to CORE
   * - DUP2
     - ``diode_pd2nw_05v5``, two fingers of 0.5 um by 14 um, 14 um2
     - anode CORE, cathode VDD
   * - DDN2
     - ``diode_pw2nd_05v5``, one finger of 0.5 um by 28 um, 14 um2
     - anode VSS, cathode CORE
   * - XCLAMP
     - ``rc_clamp`` (see ``doc/rc_clamp.rst``)
     - VDD to VSS

Layout
------

``layout/esd_pad.tcl`` draws the cell from the project's generators, the
rail clamp of ``layout/rc_clamp.tcl`` and the kit's generator for RSER. The
bond pad is a 60 um square of metal5 with a passivation opening 2.7 um inside
it. The n+ rings of DUP and DUP2 are joined on metal2 and reach VDD through
one metal3 strap, so that opening that strap opens every path from PAD and
CORE to VDD. A p+ latch-up ring closes around DUP and DUP2. PAD runs on a
12 um metal5 neck to the 10 um metal2 buses of DUP and DDN, with metal3 to
metal5 stacked over each bus, and VDD and VSS run on 14 um or wider straps.
The cell is 238 um by 283 um, 67330 um2, and passes signoff's DRC in Magic
and KLayout and LVS with sizes. It is extracted with wire resistance
(``parasitics = "rc"``), which puts Magic's well resistance into each
diode's well-side port. The command bench ``wells`` runs
``checks/well_port.tcl`` on that netlist, and its row
``pad_second_stage_wells`` fails when a second-stage diode comes out of the
extraction with its well-side pin on a bare port net or on a node that no
resistor touches.

A first layout used 17 fingers of 0.5 um with 3 um taps for DDN and 16 um
buses. On that layout ``signoff sim signoff/zaps/esd_pad.toml hbm_nd_1kv``
gave 5.33 V on ND at ss_hot, but ``signoff run signoff/esd_pad.toml`` gave a
pad capacitance of 1.054 pF at tt, over the 1 pF row. The wiring capacitors
on PAD in that layout's extracted netlist, summed as ``tests/pad_cap.test``
sums them, came to 0.44 pF, against 0.32 pF now. The present DDN and buses
give 0.897 pF at the price of 5.74 V on ND.

Figures
-------

The HBM figures come from the CI run of commit e61d6bc (``.ci/run``, which
runs ``signoff run signoff/esd_pad.toml``), whose eight path benches zap the
"rc" extraction of the pad at the five corners of the
specification. Each figure is the worse of the 2 ns and the 10 ns rise, and
V(PAD) is read against the same rail as CORE. Each path bench ends at 0.6 us,
after the peak and into the clamp's hold. The rail clamp's own bench
``rc_clamp_hbm`` holds the hold and the single release to 4 us (see
``doc/rc_clamp.rst``), because a 1.5 us zap of the pad costs more CPU time
than CI holds (see Run time).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Peak V(PAD)
   * - hbm_1kv_ps, V(CORE) - V(VSS)
     - 6.5 V
     - 5.28 V
     - ss_hot
     - 7.18 V
   * - hbm_1kv_pd, V(CORE) - V(VDD)
     - 6.5 V
     - 1.33 V
     - ss_cold
     - 3.20 V
   * - hbm_1kv_ns, V(VSS) - V(CORE)
     - 6.5 V
     - 1.64 V
     - ss_cold
     - 2.31 V
   * - hbm_1kv_nd, V(VDD) - V(CORE)
     - 6.5 V
     - 5.77 V
     - ss_hot
     - 6.50 V
   * - hbm_*_current, delivered peak at 1 kV
     - 0.600 to 0.733 A
     - 0.652 to 0.684 A
     - all
     -
   * - hbm_2kv_ps (stretch)
     - 6.5 V
     - 7.79 V
     - ff_hot
     - 11.57 V
   * - hbm_2kv_pd (stretch)
     - 6.5 V
     - 1.63 V
     - ss_cold
     - 5.31 V
   * - hbm_2kv_ns (stretch)
     - 6.5 V
     - 2.41 V
     - ss_cold
     - 3.67 V
   * - hbm_2kv_nd (stretch)
     - 6.5 V
     - 9.02 V
     - ss_hot
     - 10.34 V

The 2 kV stretch rows are missed on PS and ND and are listed in
``signoff/pending``.

Simulator settings
------------------

The extracted pad holds about 1,200 nodes and 6,700 resistors, most of them
in the clamp's wiring. Every path bench sets ``vntol`` to 0.1 mV, ``abstol``
to 1 uA and ``itl4`` to 100, because the diodes of signoff's model set carry
almost no series resistance and the default tolerances end in "Timestep too
small". At the volts that the rows judge, ``reltol`` sets the tolerance, and
``vntol`` binds only near 0 V. The PD, NS and 2 kV PS benches use the KLU
solver. KLU was quick only when the node to which the zap returns is the
ground of the deck, so PS and NS ground VSS, PD grounds VDD, and the floating
rail carries the 10 pF load. ND uses ngspice's own solver, because KLU was
no faster there with VSS grounded and took minutes with VDD grounded. The
1 kV PS bench uses it too, because the planted faults run that bench, and on
a pad with a narrow clamp or with DUP cut from VDD KLU took 2 to 15 minutes
a zap. The
contacts of the clamp's body taps and of the rail clamp's latch-up rings
are spaced 1.7 um apart, because each cut is a node of the extraction.

Both settings were compared at tt, 1 kV, 2 ns rise, by running copies of the
decks and extracted netlists of ``signoff sim`` and ``signoff run`` folders
by hand:

.. list-table::
   :header-rows: 1

   * - Path and setting
     - V(CORE), 2 ns
     - V(PAD), 2 ns
     - Peak current
   * - PS, KLU and vntol 0.1 mV
     - 5.0427 V
     - 6.9510 V
     - 0.6768 A
   * - PS, own solver and vntol 10 uV
     - 5.0438 V
     - 6.9520 V
     - 0.6768 A
   * - PD, KLU, VDD grounded
     - 1.1610 V
     - 3.0768 V
     - 0.6811 A
   * - PD, own solver, VSS grounded
     - 1.1610 V
     - 3.0769 V
     - 0.6812 A
   * - ND, KLU, VSS grounded
     - 5.5214 V
     - 6.2275 V
     - 0.6797 A
   * - ND, own solver, VSS grounded
     - 5.5208 V
     - 6.2281 V
     - 0.6797 A

The figures agree within 0.1%. The PS pair was run before the ring contacts
were spaced out, and the others after. On the present layout, hbm_1kv_ps at
ss_hot reads 5.2770 V in the CI run of commit e61d6bc (own solver) and
5.2780 V in a ``signoff run`` on the tree of commit bde4f5c (KLU).

Second simulation with the kit's diode cards
--------------------------------------------

The model set that signoff loads gives the two 5 V diodes almost no series
resistance, while the kit's ngspice cards give 981 Ohm um2 (pw2nd) and
600 Ohm um2 (pd2nw) over the area. ``tclsh benches/kit_diodes.tcl RUN_FOLDER``
repeats a finished zap on the same extracted netlist with every diode on the
kit's card. It was run on the two worst 1 kV cases, the folders
``build/signoff/esd_pad/spec/hbm_nd_1kv/ss_hot`` and
``build/signoff/esd_pad/spec/hbm_ps_1kv/ss_hot`` of the CI run of commit
e61d6bc.

.. list-table::
   :header-rows: 1

   * - Case
     - CORE, signoff's cards
     - CORE, kit's cards
     - V(PAD), signoff's cards
     - V(PAD), kit's cards
   * - hbm_nd_1kv at ss_hot
     - 5.77 V
     - 6.35 V
     - 6.50 V
     - 9.07 V
   * - hbm_ps_1kv at ss_hot
     - 5.28 V
     - 5.65 V
     - 7.18 V
     - 8.75 V

CORE stays under 6.5 V with the kit's cards, with 0.15 V to spare on ND. The
primary diodes' own resistance lifts PAD by 1.6 to 2.6 V, and the second
stage passes about a quarter of it to CORE.

Standby and capacitance
-----------------------

These figures are from the CI run of commit e61d6bc on the extracted pad.
The standby current is the current drawn from PAD and VDD together at
VDD = 3.3 V with PAD at 0 V or 3.3 V, the larger, with CORE open and gmin
at 1e-17 S. A second run at 1e-15 S moves it by 0.70 pA at most. The
capacitance is read at 1 MHz with PAD at 0, 1.65 and 3.3 V, the largest.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - leak_tt
     - 2 nA at tt
     - 0.48 nA
   * - leak_hot
     - 50 nA at 85 C
     - 8.85 nA at ss_hot, 26.9 nA at ff_hot
   * - pad_cap
     - 1 pF at tt
     - 0.897 pF, at PAD = 0 V

``tests/pad_cap.test`` holds the pad capacitance against a hand figure: the
kit's junction capacitance of the four diodes at their bias plus the
extracted wiring on PAD and CORE gives 0.891 pF (0.535 pF of junctions and
0.356 pF of wiring), within 1% of the bench.

Divider at CORE
---------------

CORE is a divider between PAD and the rail that the clamp holds: the
second-stage diode carries the current that RSER passes from PAD, and CORE
sits one such diode drop beyond the rail. ``tclsh calc/pad.tcl`` solves
V(PAD), V(CORE) and the second-stage current at the zap peak for PS and ND,
with the diodes' series resistance taken once from the pad's "rc" extraction
and once from the kit's cards. With the 3.48 V rail of ``rc_clamp`` alone it
gives 4.52 V on PS and 4.41 V on ND at tt, against 5.05 V and 5.52 V from the
benches in the CI run of commit e61d6bc. PS agrees within 11%. ND falls 20%
short, because the clamp inside the extracted pad holds the rail about 0.5 to
1.1 V higher at the peak than the clamp alone, and the miss is listed in
``signoff/pending``. The series resistances come from a one-off solve, not
kept in the tree, of the resistor network of ``build/extracted/esd_pad.spice``
(``signoff extract signoff/esd_pad.toml esd_pad``) between each diode's
terminals and PAD or CORE and the clamp's drains or sources. DUP2 has 31.4 Ohm
and DDN2 35.5 Ohm, under a fifth of RSER at ss_hot (89 Ohm). DUP2 is drawn as
two fingers of 14 um, because as one finger of 28 um Magic gave it 88.5 Ohm of
well between the finger and its ring.

DUP2 has an n-well and n+ ring of its own beside DUP's, inside the same p+
latch-up ring, and its ring is joined to DUP's on metal2 ahead of the one VDD
strap. The pad's plan puts DUP2 in DUP's own n-well, which needs a diode
generator that draws two anode groups in one well; that is listed in
``signoff/pending``.

The power-up and hot-plug rows are run on ``rc_clamp`` alone (see
``doc/rc_clamp.rst``). In a run by hand of the power-up deck on the pad's
"rc" extraction, with KLU and before the ring contacts were spaced out, the
first 0.5 us of the ramp took 158 s of CPU, so a whole run does not fit CI,
and the whole pad is listed in ``signoff/pending``.

Finger currents
---------------

The command bench ``fingers`` (``benches/fingers.tcl``) moves the source of
each of the clamp's 128 fingers in the extracted netlist behind a 0 V
source, zaps PS at 1 kV at both rises to 60 ns, checks at the peak of the
clamp current that the fingers sum to the current into VSS within 1%, and
prints the spread (largest less smallest over the mean) of the worse rise.
On the extracted pad the spread is 15.7% at ss_hot to 19.3% at ff_cold,
under the 20% of the stretch row finger_spread, and the largest finger
carries 0.87% of the clamp current at most (CI run of commit e61d6bc). The two rises give spreads
within 0.2 points of each other, so on this layout the spread comes from the
wiring, and the uneven turn-on under slow edges that the dissertation finds
in its multi-finger study (sections 3.3 and 3.4) does not show.

Zap-path metal
--------------

The command bench ``zap_metal`` (``benches/zap_metal.tcl``) rates the metal
of PAD, VDD and VSS at every corner from that corner's own extracted
netlist. It moves every clamp finger and every finger of DUP and DDN behind
a 0 V source with the code of the fingers bench, zaps PS and ND at 1 kV and
2 kV at both rises to 60 ns, and writes for each level the largest zap
current and the largest finger current of each array. The diodes' shares
come from this run on the extracted network, so they carry the split that
the well and wire resistance make. ``checks/zap_metal.py`` then reads the
built GDS and prints the narrowest metal width per ampere at each level.
The specification's limit is 10 um/A, which is 0.1 A per um of width.

The check finds the clamp's gates and the diodes' fingers by kind and size
and holds their number against the netlist. Their contacted stripes are the
terminals: a source or drain stripe serves one or two gates, a diode finger
one finger, and a tap stripe of a diode's ladder half of each finger it
faces. Metal narrower than 2 um is cut off the wider metal it joins, and the
narrow metal over a stripe is that stripe's strap. A strap is rated at the
largest finger share times the fingers it serves, across the stripe. Every
other piece is rated at the current that must pass it, which is the sum of
the stripes that the piece alone joins to the pin or to the far side of the
path, and a piece that every stripe must pass carries at least the whole
zap current. Narrow metal that lies within 1 um of via cuts into a wide
plate is taken as part of that plate, because its current leaves through
the cuts. Metal and vias from metal1 to metal5 are read, and li1 is not
counted as metal. The six paths through the three nets are PAD from the pin
to DUP and from DDN, VDD from DUP to the clamp, from the pin to the clamp
and from DUP to the pin, and VSS from the clamp to the pin and to DDN.

In the CI run of commit 704d233 the narrowest metal at every corner is a
0.75 um metal1 tap stripe of DDN between two fingers, which carries one
largest DDN finger share:

.. list-table::
   :header-rows: 1

   * - Corner
     - Zap current, 1 kV
     - Largest DDN finger, 1 kV
     - zap_metal_1kv
     - Largest DDN finger, 2 kV
     - zap_metal_2kv
   * - tt
     - 0.680 A
     - 70.6 mA
     - 10.62 um/A
     - 142.0 mA
     - 5.28 um/A
   * - ss_cold
     - 0.681 A
     - 70.5 mA
     - 10.63 um/A
     - 141.9 mA
     - 5.28 um/A
   * - ss_hot
     - 0.678 A
     - 70.4 mA
     - 10.65 um/A
     - 141.8 mA
     - 5.29 um/A
   * - ff_cold
     - 0.680 A
     - 70.8 mA
     - 10.59 um/A
     - 141.7 mA
     - 5.29 um/A
   * - ff_hot
     - 0.681 A
     - 70.5 mA
     - 10.64 um/A
     - 141.1 mA
     - 5.31 um/A

The 1 kV row is met with 6% to spare. The next pieces below were read by
running ``checks/zap_metal.py`` again on that run's tt currents file
(``build/signoff/esd_pad/spec/zap_metal/tt/zap_currents.txt``) with more
lines printed. At tt DUP's stripes come next
(10.73 um/A at 69.9 mA a finger), then the 0.85 um straps of the diode
fingers on metal1 and metal2 (12.0 to 12.2 um/A), the 10 um anode and
cathode buses (14.2 um/A at ten largest shares) and the clamp's 14 um
buses on metal2 and metal3 (18.6 um/A at 128 largest shares). A clamp
finger carries 5.8 to 6.0 mA, so the 0.81 um straps of its shared drains
read about 69 um/A. The 2 kV stretch row is missed by the same stripes and is
listed in ``signoff/pending``. As a hand check, ``tests/zap_metal.test``
reads the tap stripes' width from the ring width in ``layout/esd_pad.tcl``
and divides it by the recorded largest share of a tt run, which matches the
check's figure. In the 2 kV PS runs at ss, DDN breaks down and carries 7% to
13% of the zap straight from PAD to VSS, so every array's share is the
largest finger current over both zaps, not only the zap it is meant to
carry. The bench took 35 to 55 s a corner for its eight runs.

The fault ddn_fingers_seven draws DDN with 7 fingers in the layout and the
schematic, and its tap stripes then read 7.51 to 7.55 um/A (see Guard rings
and planted faults).

The check has two known limits. Metal in a loop that no stripe must pass,
such as two narrow links in parallel, is not rated, and
``tests/zap_metal.test`` holds such a case as a listed miss. A wide piece is
rated at its narrowest place, even where that place is a branch that
carries no zap current, which can only err low.

TLP
---

The bench ``tlp`` (``benches/tlp.sp``) drives PAD from a 50 Ohm line charged
to ten voltages from 0.1 V to 85 V, each as its own 100 ns pulse with 10 ns
edges, on the PS path: VSS is grounded and VDD floats on the 10 pF rail
load. The line is modelled by its Thevenin form, the charge voltage behind
50 Ohm. ``benches/tlp.tcl`` averages V(PAD), V(CORE) and the current over
70% to 90% of each pulse (85 ns to 105 ns after the start, by the trapezoid
rule), as the dissertation describes the TLP set-up in section 1.2.5, and
writes the quasi-static I-V to ``tlp_iv.txt`` in the run folder. Ron is the
slope of a least-squares line through the points at 0.1 A or more, and the
step fails when fewer than three points conduct. No leakage point follows a
pulse, because the models carry no damage and would only repeat the standby
bench.

.. figure:: tlp.svg

   TLP I-V of the PS path at tt against the ESD design window (CI run of commit c12d4d6).
   The window runs from 3.63 V, the 3.3 V supply plus 10%, to the 6.5 V
   limit at CORE, after the design window of the dissertation's section
   1.3.1. The dashed lines mark the 1 kV and 2 kV HBM peak currents of
   0.679 A and 1.358 A.

In the CI run of commit c12d4d6 the pulses gave at tt:

.. list-table::
   :header-rows: 1

   * - Charge
     - V(PAD)
     - Current
     - V(CORE)
   * - 6 V
     - 2.61 V
     - 0.068 A
     - 2.34 V
   * - 10 V
     - 3.20 V
     - 0.136 A
     - 2.75 V
   * - 20 V
     - 4.50 V
     - 0.310 A
     - 3.57 V
   * - 30 V
     - 5.70 V
     - 0.486 A
     - 4.31 V
   * - 40 V
     - 6.86 V
     - 0.663 A
     - 5.00 V
   * - 50 V
     - 8.01 V
     - 0.840 A
     - 5.67 V
   * - 60 V
     - 9.14 V
     - 1.017 A
     - 6.33 V
   * - 70 V
     - 10.27 V
     - 1.195 A
     - 6.98 V
   * - 85 V
     - 11.74 V
     - 1.465 A
     - 7.82 V

Ron is 6.45 Ohm at tt, 5.67 Ohm at ss_cold, 5.91 Ohm at ss_hot, 6.20 Ohm at
ff_cold and 6.83 Ohm at ff_hot, so the stretch row tlp_ron (3 Ohm) is
missed at every corner and listed in ``signoff/pending``. CORE stays inside
the window up to about 1.05 A, past the 1 kV HBM peak but short of the 2 kV
one, which agrees with the 2 kV HBM rows. PAD leaves the window near 0.6 A,
because DUP's own resistance lies outside the second stage. As a second
figure, the HBM PS benches of the same run give V(PAD) of 6.96 V at 0.676 A
(1 kV, 2 ns rise) and 11.30 V at 1.362 A (2 kV, with the peak current from
the zap_metal bench's 2 kV PS run), a slope of 6.34 Ohm, within 2% of the
TLP Ron at tt. The pulses start at 6 V of charge, because pulses of 0.5 V
to 2 V took from 6 s to over 10 minutes of Newton iterations at some
corners, so the knee of the I-V is not drawn, which is listed. The bench
took about 40 s of CPU a corner.

IEC-like and CDM zaps
---------------------

The bench ``iec`` (``benches/iec.sp``) drives the 150 pF, 330 Ohm network of
``benches/esd_network.sp`` at 1 kV once into a short and once into PAD on
the PS path, for 150 ns. The network's step rises in 1 ns, which gives a
current rise of 0.8 ns into the short. The bench ``cdm`` (``benches/cdm.sp``)
discharges 10 pF charged to 500 V through 10 Ohm and 10 nH into PAD with
the return at VSS, at both polarities, for 8 ns, and prints the worse. The
post step of both is ``benches/surge.tcl``. Both rows gate nothing.

In the CI run of commit c12d4d6:

.. list-table::
   :header-rows: 1

   * - Corner
     - IEC peak into a short
     - IEC at 30 ns
     - IEC, CORE
     - IEC, PAD
     - CDM, CORE
     - CDM, PAD
   * - tt
     - 3.00 A/kV
     - 1.67 A/kV
     - 9.07 V
     - 14.04 V
     - 15.12 V
     - 26.97 V
   * - ss_cold
     - 3.00 A/kV
     - 1.67 A/kV
     - 8.34 V
     - 12.82 V
     - 14.41 V
     - 25.70 V
   * - ss_hot
     - 3.00 A/kV
     - 1.67 A/kV
     - 8.78 V
     - 13.05 V
     - 15.20 V
     - 26.11 V
   * - ff_cold
     - 3.00 A/kV
     - 1.67 A/kV
     - 9.52 V
     - 15.54 V
     - 15.16 V
     - 28.24 V
   * - ff_hot
     - 3.00 A/kV
     - 1.67 A/kV
     - 10.07 V
     - 15.81 V
     - 16.00 V
     - 28.64 V

The plain network gives 1/330 A per V less 1% for its ramp, against the
standard's first peak of 3.75 A/kV, which comes from the discharge tip that
the network leaves out, and 1.67 A/kV at 30 ns against 2 A/kV, as the
dissertation gives them in section 1.2.3. At 1 kV the network drives about
2.96 A into the pad, over four times the 1 kV HBM peak, and CORE reaches
8.3 to 10.1 V. The 500 V CDM zap drives about 12.1 A for under a
nanosecond, and CORE reaches 14.4 to 16.0 V on the positive zap at about
0.45 ns, far past the 6.5 V of the stretch row. All three stretch rows are
missed and listed in ``signoff/pending``. The CDM deck keeps ngspice's own
solver with steps of at most 50 ps, because the positive zap converges
poorly where PAD swings to -12 V at 1.3 ns, and KLU stopped there at two
corners of five.

``tests/iec_cdm.test`` runs both networks into a short in ngspice and holds
them to hand figures: the IEC network's peak and 30 ns current against
1/330 A per V with the ramp's correction, and the CDM network's peak
current against the series RLC formula (12.61 A at 500 V, damping 0.158).

Guard rings and planted faults
------------------------------

The command bench ``rings`` runs ``checks/rings.py`` on the built pad and
rail clamp and feeds the row ring_closure. Every diode finger and transistor
lies in a hole of its nearest tap region of its own type, so the row is met
with 0 unenclosed devices. The check also holds the 12 pd2nw, 11 pw2nd,
148 nfet and 74 pfet devices of the extracted pad against the gates and
fingers it judged.

``signoff/esd_pad.toml`` plants the patches of ``tests/faults/`` in a copy
of the project. In the CI run of commit 704d233 each was caught by the
check it names:

.. list-table::
   :header-rows: 1

   * - Fault
     - Check
     - Figure on the faulted pad
   * - clamp_w_tenth
     - hbm_1kv_ps
     - 9.79 to 12.66 V at CORE
   * - trigger_rc_hundredth
     - hbm_1kv_ps
     - 5.34 to 9.06 V at CORE, 3 corners over 6.5 V
   * - vdd_diode_strap_open
     - lvs
     - netgen finds VDD without pd2nw cathodes
   * - ring_gap
     - ring_closure
     - 1 unenclosed device
   * - ring_spacing_cut
     - drc
     - difftap.3 in KLayout, diff/tap.3 in Magic
   * - hbm_network_15k (four entries)
     - hbm_ps_current to hbm_nd_current
     - 0.116 to 0.118 A delivered
   * - ddn_fingers_seven
     - zap_metal_1kv
     - 7.51 to 7.55 um/A

The second entry of vdd_diode_strap_open, which must fail hbm_1kv_ps, sits in
``signoff/slow/esd_pad.toml`` outside CI. In a ``signoff run
signoff/esd_pad.toml`` with the entry still in that configuration, two runs
sharing two cores, a run of two PS zaps took 305 to 472 s of wall time at
tt, ss_cold, ss_hot and ff_cold, where CORE reached 10.85 to 14.65 V, and
ff_hot had not finished after 7 minutes when the run was stopped. It is
listed in ``signoff/pending``.

Run time
--------

``.ci/run`` on a clean clone of commit c12d4d6, with HOME empty and limited
to two cores by ``taskset -c 0,1``, took 37 min 45 s of wall time and 68 min
14 s of CPU, within the 45 minutes that CI allows on two cores. It builds
every cell, runs the test suite (1194 cases passed, none failed, four
listed misses) and signs off both configurations, with the pad's eight path
benches, the fingers, zap_metal, tlp, iec and cdm benches at the five
corners and ten planted faults, which took 1001 s of the run and were all
caught. The specification check took 1079 s, against 885 s without the
tlp, iec and cdm benches in the CI run of commit 704d233.

In the CI run of commit e61d6bc each path bench ran its two zaps once at each corner, two runs
sharing the two cores. Summed over the five corners, the runs took 181 s on
hbm_ps_1kv, 151 s on hbm_pd_1kv, 31 s on hbm_ns_1kv, 123 s on hbm_nd_1kv,
65 s on hbm_ps_2kv, 191 s on hbm_pd_2kv, 51 s on hbm_ns_2kv and 145 s on
hbm_nd_2kv of wall time, so a zap took 3 to 19 s on average, each with its
deck's set-up, against the 20 s budget. The same benches vary from run to
run: in a ``signoff run signoff/esd_pad.toml`` on the tree of commit
bde4f5c, where the 1 kV PS bench still used KLU, hbm_ps_1kv took 72 s,
hbm_pd_1kv 68 s and hbm_nd_1kv 226 s, which is 22 s a zap on ND. The budget
is listed in ``signoff/pending``.
