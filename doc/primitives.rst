Layout primitives
=================

The primitives are drawn by the Magic Tcl generators in ``lib/`` and are
signed off as fourteen sample cells: each generator at a small size and at
the size that the protected pad will use, both types of MOS array at a small
and a wide size, and two cells that check a clamp in a wide ring and a
thick-oxide p+ ring. Every figure below comes from the
command named beside it, run on the cells that ``make`` builds from this tree.

Diode arrays
------------

Each array is a row of diffusion fingers with a tap stripe between every pair
of fingers, and the stripes join a closed ring of the same tap. Every finger
therefore lies in its own closed ring, and the current of a finger reaches a
tap on both of its long sides. The n+/p-well array (``diode_pw2nd_array``)
uses n+ fingers in a p+ ladder. The p+/n-well array (``diode_pd2nw_array``)
uses p+ fingers in an n+ ladder inside one n-well, with a closed p+ ring
outside the well. Each finger carries a metal2 strap to a bus above the
array. The straps are kept to the finger width, because wider metal on the
pad net only adds capacitance to the well or the substrate.

Metal1 wider than 3 um must keep 0.28 um from other metal1 (met1.3b), while
the gap from a finger to its taps may be as small as 0.27 um. When a finger
is wider and longer than 3 um, or the ring and tap stripes are wider than
3 um, the finger's metal1, its mcon columns and its via1 are therefore drawn
inset from the finger edge, so that the metal1 lies 0.28 um from the taps.
``tests/generators.test`` draws the least widths past 3 um and the widest
arrays at the least spacing.

The pad-size arrays have 10 fingers of 0.85 um by 30 um (255 um2 of junction
each) and 0.75 um tap stripes, which hold two contact columns.

Clamp transistor
----------------

``clamp_nfet`` draws rows of blocks. A block is a group of
``nfet_g5v0d10v5`` fingers on shared source and drain stripes, with source
stripes at both ends, and a body tap stripe stands between blocks. Each row
sits in its own closed p+ ring. The gates of a row are strapped by contacted
poly bars at both ends of the fingers, and both bars of every row are joined
on a metal3 riser, so that no finger is driven through its poly alone. Drains run up on metal2 to a bus above each row and sources run down
to a bus below it. The drain buses are joined on the left and the source buses
on the right.

The finger width is limited to 26 um, because Magic's rule LU.2 allows no
n-diffusion farther than 15 um from a p+ tap contact. The first row of ring
contacts lies 0.12 um inside the ring's inner edge at every ring width, and
a wider ring only adds rows outward, so the limit holds for every ring that
the generator accepts. The pad-size clamp has 2 rows of 8 blocks of 8
fingers, 23.5 um wide and 1.0 um long, which is 3.008 mm of gate.

Rings and tap stripes are contacted at their pitch parameter in both
directions. At the minimum pitch of 0.34 um a row is one strip that Magic
fills with contacts, and at a wider pitch every contact is drawn on its own,
so the GDS carries the pitch that was asked for. ``tests/pitch.test``
measures it from the cut positions in the GDS of ``guard_ring_pad``,
``guard_ring_thick_p``, ``clamp_nfet_wide_ring`` and ``diode_pd2nw_small``.

A diode finger, drain or source stripe carries its contacts in columns at
the minimum pitch. A full column is one strip. A column with fewer contacts
than fit is split into at most 16 strips at the minimum pitch, spread evenly
along the stripe, and each strip holds its share of the contacts, so the
count in the GDS is exactly the one asked for. The number of strips is the
least of 16, the contact count and one more than the number of missing
contacts, so a column of a few contacts keeps single contacts and a nearly
full column has one missing contact between each pair of strips.
``tests/columns.test`` counts the strips in the Magic view and the cuts of
each column in the GDS of a two-finger p+/n-well array with 283 of 290
contacts in each column and of an nfet array with partial drain and source
columns.

MOS array
---------

``mos_array`` draws one ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5`` of several
fingers in one row, for the trigger chain of the rail clamp and other small
devices. The drawing follows one block of the clamp: shared source and drain
stripes with a source stripe at each end, contacted poly bars at both ends of
the gates, drains up and sources down on metal2. An nfet sits in a p+ ring,
and a pfet sits in an n-well closed by its n+ ring. The widest finger follows
from LU.2 and LU.3, which Magic checks as a reach of 14.915 um from the tap
contacts. Fingers may be 50 um wide while the active area is at most 27.39 um
wide, and 26.39 um wide beyond that.

Guard rings
-----------

``guard_ring`` draws a closed p+ or n+ ring around an inner box, and an n+
ring sits in its own n-well. You take the inner box for a ring around a
built cell from ``cosyguard::around``, which takes the ring's type, oxide and
width. Without a gap it takes the least gap that the kit's spacing rules
allow, which it works out from the n-well, taps, diffusion,
li, metal1 and hvi near the cell's edge and from the ring's own n-well and
hvi, and it refuses a smaller gap with a message that names the least gap
and its rule. The n+ rings need the widest gaps, because their n-well must
keep the n-well spacing to any well inside (nwell.2a, or nwell.8 where
either well holds thick-oxide devices). A thick ring around thick-oxide
transistors keeps its hvi 0.7 um from theirs (hvi.2a), a rule that only
KLayout's deck checks. The README's Guard ring section lists the least gap
of every generator in each kind of ring, and ``tests/ring_gap.test`` holds
each one clean and, where it is above 0, failing 0.005 um closer, in Magic's
DRC or, for hvi.2a, in KLayout's deck.

Sample cells
------------

The areas are the ``area_um2`` figures of ``signoff run
signoff/primitives.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator and size
     - Ports
     - Area (um2)
   * - ``diode_pw2nd_small``
     - n+/p-well array, 2 fingers of 1 um by 5 um
     - A, C
     - 40.1
   * - ``diode_pw2nd_pad``
     - n+/p-well array, 10 fingers of 0.85 um by 30 um
     - A, C
     - 816.8
   * - ``diode_pd2nw_small``
     - p+/n-well array, 2 fingers of 1 um by 5 um, 6 contacts per finger,
       ring contacts at 0.68 um
     - A, C, SUB
     - 66.0
   * - ``diode_pd2nw_pad``
     - p+/n-well array, 10 fingers of 0.85 um by 30 um
     - A, C, SUB
     - 963.9
   * - ``clamp_nfet_small``
     - clamp, 4 fingers of 5 um by 1 um
     - D, G, S, B
     - 172.6
   * - ``clamp_nfet_pad``
     - clamp, 2 rows of 8 blocks of 8 fingers, 23.5 um by 1 um
     - D, G, S, B
     - 10927
   * - ``guard_ring_small``
     - n+ ring around a one-finger n+/p-well array
     - A, C, WELL
     - 40.1
   * - ``guard_ring_pad``
     - thick-oxide n+ ring with single contacts at 0.5 um around the
       pad-size clamp
     - D, G, S, B, WELL
     - 11848
   * - ``clamp_nfet_wide_ring``
     - clamp, 2 blocks of 4 fingers, 5 um by 1 um, in a 2 um ring with
       body contacts at 0.68 um
     - D, G, S, B
     - 421.7
   * - ``guard_ring_thick_p``
     - thick-oxide p+ ring with single contacts at 0.5 um around a
       2-finger p+/n-well array
     - A, C, SUB
     - 133.9
   * - ``mos_array_n_small``
     - nfet, 2 fingers of 1 um by 0.5 um
     - D, G, S, B
     - 54.6
   * - ``mos_array_n_wide``
     - nfet, 20 fingers of 10 um by 0.5 um
     - D, G, S, B
     - 410.8
   * - ``mos_array_p_small``
     - pfet, 2 fingers of 2 um by 0.5 um
     - D, G, S, B
     - 62.8
   * - ``mos_array_p_wide``
     - pfet, 20 fingers of 10 um by 0.5 um
     - D, G, S, B
     - 415.0

Specification rows
------------------

The rows are the project's own and live in ``signoff/primitives.toml``. The
figures are from ``signoff sim signoff/primitives.toml diode_cap --corner C``
and ``signoff sim signoff/primitives.toml clamp_leak --corner C`` for each
corner C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``diode_pair_cap``, pad-size DUP and DDN as on the pad
     - 0.8 pF
     - 0.752
     - 0.790
     - 0.697
   * - ``clamp_ioff_tt``, clamp drain current at 3.3 V, off
     - 1 nA at tt
     - 0.378
     - not judged
     - not judged
   * - ``clamp_ioff_hot``
     - 25 nA at ff_hot
     - not judged
     - not judged
     - 18.9
   * - ``clamp_leak_gmin``, shift between gmin of 1e-15 S and 1e-17 S
     - 10 pA
     - 0.27
     - 0.83
     - 0.28

The diode pair is largest with PAD at 0 V, where DDN has no bias and DUP is
reversed by 3.3 V. The kit's junction parameters at tt give 0.366 pF for DDN
and 0.138 pF for DUP there, and the extracted wiring on the pad net adds
0.247 pF, so the hand figure is 0.752 pF. ``tests/diode_cap.test`` holds the
bench to that figure within 3%. The diode pair leaves little of the 1 pF
``pad_cap`` row, which is why the arrays sit at the low end of the planned
250 to 350 um2.

Contact and well resistance
---------------------------

Every current-carrying terminal is filled with diffusion contacts at the
minimum pitch unless a smaller count is asked for, and the counts are sized
against the high-resistance extraction values (hrhc) of the kit's Magic
technology file. ``tclsh calc/contacts.tcl`` prints the figures below. The
contact counts are the generators' own arithmetic, and ``tests/contacts.test``
holds them equal to the cuts that Magic writes into the GDS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Terminal
     - Cuts
     - Typical (Ohm)
     - hrhc (Ohm)
     - Drop at 0.667 A, hrhc (V)
   * - ``diode_pw2nd_pad``
     - C, n+ fingers
     - 1760
     - 0.105
     - 0.159
     - 0.106
   * - ``diode_pw2nd_pad``
     - A, p+ taps
     - 2218
     - 0.264
     - 0.379
     - 0.253
   * - ``diode_pd2nw_pad``
     - A, p+ fingers
     - 1760
     - 0.332
     - 0.477
     - 0.318
   * - ``diode_pd2nw_pad``
     - C, n+ taps
     - 2218
     - 0.083
     - 0.126
     - 0.084
   * - ``clamp_nfet_pad``
     - D
     - 4416
     - 0.042
     - 0.063
     - 0.042
   * - ``clamp_nfet_pad``
     - S
     - 5520
     - 0.034
     - 0.051
     - 0.034

The current of a diode finger also crosses the well on its way to the taps.
The same command estimates that spreading resistance at low injection in two
parts, both from the well's sheet resistance: the 0.27 um gap between each
finger and the tap stripes on both its long sides, and the path under the
finger itself, which carries current injected evenly over its width to both
edges (a sheet resistance times the width over 12 times the length). The
table gives the estimate beside the well part of signoff's "rc" extraction,
which ``tclsh calc/well_extract.tcl`` reads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Gap (Ohm)
     - Under the fingers (Ohm)
     - Estimate (Ohm)
     - Extracted well part (Ohm)
     - Extracted / estimate
   * - ``diode_pw2nd_pad``
     - 1.980
     - 1.039
     - 3.019
     - 6.562
     - 2.17
   * - ``diode_pd2nw_pad``
     - 0.428
     - 0.224
     - 0.652
     - 1.676
     - 2.57

The figures are typical values. The extracted well part is the port
resistance of signoff's extraction less that of a Magic extraction whose well
sheet resistance is set to 1 mOhm per square, each read by a DC run in which
every diode is replaced by a 0 V source to one node. In the extracted netlist
of ``diode_pw2nd_pad`` each finger's well terminal sits at the middle of the
finger and reaches each neighbouring tap through one resistor of 129 to
132 Ohm, which is 4.4 kOhm per square over about 0.885 um by 30 um. The path
under the finger is thus counted as a lumped length, where the distributed
path counts only a twelfth of the finger width. The extraction is therefore higher than
the estimate by more than the factor of 2 that ``tests/contacts.test``
allows, and both comparisons are listed as misses in ``signoff/pending``. The
HBM rows are judged on the extraction, which is the higher and so the safer of
the two.
