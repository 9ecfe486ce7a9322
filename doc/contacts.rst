Contact allocation study
========================

The dissertation *Design and characterization of system level electrostatic
discharge (ESD) protection solutions* (section 5.3, Tables 5-2 and 5-3) finds
that an SCR survives a higher surge when its contacts sit on the terminals
that carry the surge current, and that contacts added to its base terminals
do not help. This study asks the same question of the pad-size clamp
transistor and the pad-size n+/p-well diode array on SKY130A. Each cell is
drawn with sparse or full contacts on its current-carrying terminals and on
its body or ring, extracted with wire resistance, and its zap-path
resistance is compared with a hand estimate from the contact and sheet
resistances in the kit's Magic technology file.

The study lies outside CI. Its cells, configuration and scripts are
``layout/study/``, ``schematics/study/``, ``signoff/study/contacts.toml``,
``benches/study/contacts_r.tcl`` and ``calc/contacts_study.tcl``, and
``tests/contacts_study.test`` tests the scripts.

Sample cells
------------

The clamp cells are ``clamp_nfet_pad`` (8 fingers of 23.5 um by 1 um in each
of 8 blocks, 2 rows) and the diode cells are ``diode_pw2nd_pad`` (10 fingers
of 0.85 um by 30 um), each drawn four times. A full terminal takes every
contact that fits at the minimum pitch of 0.34 um. A sparse terminal takes
about one ninth of that: 8 of 69 contacts in each clamp drain or source
column, 10 of 88 in each diode finger column, and a body or ring pitch of
3.06 um in place of 0.34 um. The names carry the allocation in the order of
the dissertation's ratios.

The clamp's current-carrying terminals are its drain and source. Its body
taps between blocks and its rings share one pitch parameter (``-body_pitch``),
so body and ring are always both sparse or both full.

.. list-table:: Clamp cells, contact cuts per terminal
   :header-rows: 1

   * - Cell
     - Allocation (body:drain:source:ring)
     - Body
     - Drain
     - Source
     - Ring
   * - ``clamp_cs_1111``
     - sparse everywhere
     - 112
     - 512
     - 640
     - 168
   * - ``clamp_cs_9999``
     - full everywhere
     - 966
     - 4416
     - 5520
     - 1564
   * - ``clamp_cs_1991``
     - full drain and source
     - 112
     - 4416
     - 5520
     - 168
   * - ``clamp_cs_9119``
     - full body and ring
     - 966
     - 512
     - 640
     - 1564

In the diode array the p+ ring and the p+ tap ladder between the fingers are
both the anode, and ``-ring_pitch`` sets both, so every contact of the
array lies on a current-carrying terminal. The 1:9:9:1 split therefore has
no counterpart here. The diode cells instead make each terminal sparse on
its own, with the anode's ring and ladder together against the cathode's
fingers. A sparse anode has about one eighteenth of the full count, because
the pitch sets the contacts in both directions of each tap stripe.

.. list-table:: Diode cells, contact cuts per terminal
   :header-rows: 1

   * - Cell
     - Allocation (ring and anode:cathode)
     - Ring
     - Tap ladder
     - Cathode
   * - ``diode_cs_11``
     - sparse everywhere
     - 34
     - 90
     - 200
   * - ``diode_cs_99``
     - full everywhere
     - 616
     - 1602
     - 1760
   * - ``diode_cs_19``
     - full cathode
     - 34
     - 90
     - 1760
   * - ``diode_cs_91``
     - full anode
     - 616
     - 1602
     - 200

The counts are the generators' arithmetic, which ``calc/contacts_study.tcl``
prints. ``clamp_cs_9999`` and ``diode_cs_99`` are drawn exactly as
``clamp_nfet_pad`` and ``diode_pw2nd_pad``.

Zap-path resistance
-------------------

``benches/study/contacts_r.tcl`` reads each cell's netlist from signoff's
"rc" extraction and solves it in one ngspice DC run (one thread). It drives
1 A into the entry pin (D of the clamp, A of the diode array), holds the exit
pin (S or C) at 0 V and reads the entry voltage. Each clamp finger's channel
is replaced by a 0 V source from its drain node to its source node, and each
diode's junction by a 0 V source from its well node to its n+ node. The
sources keep the extracted network as it stands, which a merge of the two
nodes would change. The figure is therefore the wiring, contact and well
resistance of the zap path, without the device.

With ``--split`` the script also runs Magic's resistance extraction three
more times on the flattened GDS that signoff leaves in its log. The first
run uses the kit's technology file and must repeat signoff's figure within
1%. The second sets every contact value to 1 mOhm and the third sets the well
sheets to 1 mOhm per square. The cut part is signoff's figure less the
second, the well part is signoff's figure less the third, and the rest
(metal, local interconnect and diffusion) is what remains. The parts are not
strictly additive, because the current spreads differently when a part is
dry, and the rest of ``diode_cs_19`` comes out negative.

``calc/contacts_study.tcl`` gives the hand estimate of each cell in three
groups, at the typical and at the high-resistance (hrhc) values:

- Cuts: the diffusion contacts of each current-carrying terminal in parallel
  (contact resistance over the count), and for the clamp also the mcon and
  via1 cuts of every drain and source stripe.
- Well (diode only): the spreading estimate of ``calc/contacts.tcl``, across
  the gap to the taps and under each finger.
- Metal: for the clamp, the metal1 and metal2 strap along each stripe, the
  metal2 row buses with the current taken off evenly (two thirds of a bus's
  end-to-end resistance, the drain fed from the left and the source from the
  right) and the side joins from the centre of each pin, where signoff places
  the port. For the diode array, the ring's lower side from the corner that
  holds the anode pin, the tap stripes fed from their foot, the finger straps
  and the cathode bus from its centre.

The estimate leaves out the local interconnect and the diffusion between
sparse contacts, the mcon and via1 cuts of the diode array, the drain and
source risers of the clamp between the straps and the buses, and the upper
ring side of the diode array, which shares the anode current with the lower
side. It takes every current as evenly shared among fingers and cuts.

Results
-------

All figures are typical values in Ohm, from the runs listed under
`Runs`_.

.. list-table:: Clamp, drain to source
   :header-rows: 1

   * - Cell
     - Extracted
     - Hand
     - Extracted cuts
     - Hand cuts
     - Extracted rest
     - Hand metal
   * - ``clamp_cs_1111``
     - 1.867
     - 1.571
     - 0.856
     - 0.655
     - 1.011
     - 0.916
   * - ``clamp_cs_9999``
     - 1.064
     - 0.996
     - 0.105
     - 0.080
     - 0.959
     - 0.916
   * - ``clamp_cs_1991``
     - 1.064
     - 0.996
     - 0.105
     - 0.080
     - 0.959
     - 0.916
   * - ``clamp_cs_9119``
     - 1.867
     - 1.571
     - 0.856
     - 0.655
     - 1.011
     - 0.916

.. list-table:: Diode array, anode to cathode
   :header-rows: 1

   * - Cell
     - Extracted
     - Hand
     - Extracted cuts
     - Hand cuts
     - Extracted well
     - Hand well
     - Extracted rest
     - Hand metal
   * - ``diode_cs_11``
     - 20.137
     - 10.089
     - 14.007
     - 5.643
     - 5.728
     - 3.019
     - 0.401
     - 1.427
   * - ``diode_cs_99``
     - 8.565
     - 4.815
     - 0.737
     - 0.369
     - 6.564
     - 3.019
     - 1.265
     - 1.427
   * - ``diode_cs_19``
     - 16.608
     - 9.269
     - 11.988
     - 4.823
     - 5.709
     - 3.019
     - -1.089
     - 1.427
   * - ``diode_cs_91``
     - 12.076
     - 5.635
     - 3.006
     - 1.189
     - 6.565
     - 3.019
     - 2.506
     - 1.427

At hrhc the hand estimate is 2.060 Ohm (sparse) and 1.190 Ohm (full) for the
clamp, and 12.849, 5.212, 11.608 and 6.453 Ohm for ``diode_cs_11``,
``diode_cs_99``, ``diode_cs_19`` and ``diode_cs_91``. The extraction has no
hrhc run, because signoff extracts with the typical values only.

What the contacts give
----------------------

In the clamp, full drain and source contacts lower the extracted zap-path
resistance from 1.867 Ohm to 1.064 Ohm (0.803 Ohm, 43%), and the hand
estimate expects 0.575 Ohm of that. Contacts on the drain and source alone
give the whole change: ``clamp_cs_1991`` reads exactly as ``clamp_cs_9999``,
and ``clamp_cs_9119`` exactly as ``clamp_cs_1111``. This follows from the
measurement, because the body and the rings carry no current once the
channels are shorted. The study therefore confirms the dissertation's
allocation for the on-state path, and says nothing about the body
resistance that sets when the parasitic npn of a finger turns on.

In the diode array both terminals carry the current, and each matters. Full
contacts everywhere lower the extracted resistance from 20.137 Ohm to
8.565 Ohm (11.57 Ohm, 57%). A full anode alone takes 8.06 Ohm of that and a
full cathode alone 3.53 Ohm, which add up to the whole change within
0.02 Ohm. The anode counts for more because a sparse pitch thins its
contacts in both directions and its p+ contacts have about three times the
resistance of the n+ ones.

The hand estimate of the clamp falls 6% short of the extraction with full
contacts and 16% short with sparse ones. Its metal falls 5% and 9% short,
and the extracted cuts are 1.3 times the estimate in both allocations. The diode array reads 1.8 to 2.1
times its estimate. Its well part is 1.9 to 2.2 times the spreading
estimate, as ``doc/primitives.rst`` already reports for ``diode_pw2nd_pad``,
because each finger's well node is a single point at the finger's centre.
Its cut part is 2.0 to 2.5 times the estimate. This is consistent with the
same point nodes drawing most of a finger's current through the cuts
nearest to them, where the estimate shares it evenly among all cuts, but the
study does not show that this is the cause.

Runs
----

Every figure comes from one sequence of commands, run from the root of the
repository on the tree of the commit that adds this study, with ngspice,
Magic and signoff as installed on the build machine. The same figures came
from an earlier run on a copy of commit c12d4d6 with the study files added. The cells are built
into ``build/`` beside the CI cells, because signoff reads
``build/gds/{cell}.gds``. Run ``signoff extract`` once for each cell, because
signoff names the log folder of a run after its first cell and ``--split``
reads the flattened GDS from that folder.

.. code-block:: sh

   make -f layout/study/Makefile
   for cell in clamp_cs_1111 clamp_cs_9999 clamp_cs_1991 clamp_cs_9119 \
               diode_cs_11 diode_cs_99 diode_cs_19 diode_cs_91; do
       signoff extract signoff/study/contacts.toml $cell
   done
   tclsh benches/study/contacts_r.tcl clamp_cs_1111 clamp_cs_9999 clamp_cs_1991 clamp_cs_9119 \
       diode_cs_11 diode_cs_99 diode_cs_19 diode_cs_91
   tclsh benches/study/contacts_r.tcl --split clamp_cs_1111 clamp_cs_9999 clamp_cs_1991 clamp_cs_9119
   tclsh benches/study/contacts_r.tcl --split diode_cs_11 diode_cs_99 diode_cs_19 diode_cs_91
   tclsh calc/contacts_study.tcl

.. list-table::
   :header-rows: 1

   * - Figures
     - Command
   * - Extracted
     - ``tclsh benches/study/contacts_r.tcl CELL ...``
   * - Extracted cuts, well and rest
     - ``tclsh benches/study/contacts_r.tcl --split CELL ...``
   * - Hand, cut counts
     - ``tclsh calc/contacts_study.tcl``

The extracted netlists land in ``build/extracted/`` and the ngspice decks in
``build/study/contacts_r/``. ``signoff extract`` takes about 13 s for a clamp
cell and 2 s for a diode cell, and each ngspice run well under a second.
