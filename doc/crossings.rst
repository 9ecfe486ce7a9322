Crossing runs of the pad
========================

The five CI corners of ``esd_pad`` pair slow transistors with low resistor
and capacitor models and fast transistors with high ones, all at 3.3 V and
all on the netlist that signoff extracts in Magic's typical style. The
crossing runs cover the pairings that CI leaves out. They are run once,
outside CI, on the pad's shortest path benches that judge a binding HBM row:
``hbm_ns_1kv`` (about 8 s a corner) and ``hbm_ps_1kv``, whose CORE peak of
5.28 V at ``ss_hot`` is the tightest 1 kV row.

Every run is judged against the rows of ``signoff/esd_pad.limits.toml``:
the peak core-side voltage (``hbm_1kv_ns`` and ``hbm_1kv_ps``, at most
6.5 V) and the delivered peak current at each rise (``hbm_ns_current`` and
``hbm_ps_current``, 0.600 A to 0.733 A).

Crossings
---------

Each crossing is a header in the form that signoff writes. It includes the
kit's ``parameters_fet``, ``parameters_res`` and ``parameters_cap`` files,
the ``corners/<process>`` section and the ``rescap/res_<res>__cap_<cap>``
files, all under ``sky130A/libs.tech/combined``, and sets ``.temp`` and
``.param vdd``. ``ss_hot`` is the CI corner, run again on each netlist as
the reference of the crossings beside it.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Temperature
     - Supply
     - Netlist
   * - ``ss_hot`` (CI corner)
     - ss
     - low, low
     - 85 C
     - 3.3 V
     - signoff's extraction, typical style
   * - ``ss_high_hot``
     - ss
     - high, high
     - 85 C
     - 3.3 V
     - signoff's extraction, typical style
   * - ``ss_high_cold``
     - ss
     - high, high
     - -40 C
     - 3.3 V
     - signoff's extraction, typical style
   * - ``ff_low_hot``
     - ff
     - low, low
     - 85 C
     - 3.3 V
     - signoff's extraction, typical style
   * - ``ff_low_cold``
     - ff
     - low, low
     - -40 C
     - 3.3 V
     - signoff's extraction, typical style
   * - ``ss_cold_3v0``
     - ss
     - low, low
     - -40 C
     - 3.0 V
     - signoff's extraction, typical style
   * - ``ff_hot_3v6``
     - ff
     - high, high
     - 85 C
     - 3.6 V
     - signoff's extraction, typical style
   * - ``ss_hot_typical``
     - ss
     - low, low
     - 85 C
     - 3.3 V
     - own Magic extraction, ``ngspice()``
   * - ``ss_hot_hrhc``
     - ss
     - low, low
     - 85 C
     - 3.3 V
     - own Magic extraction, ``ngspice(hrhc)``

The HBM path benches have no supply. VDD floats on a 10 pF rail capacitor
that starts at 0 V, so ``.param vdd`` reaches no element of the deck, and the
3.0 V and 3.6 V crossings differ from ``ss_cold`` and ``ff_hot`` only in
name. Their figures equal the CI figures of those corners to the last digit,
which confirms it. A supply crossing that matters for the pad needs a bench
with a powered rail, such as ``leakage`` or ``powerup``, and is not part of
these runs.

High wire and contact resistance
--------------------------------

The ``ngspice(hrhc)`` variant of the kit's Magic technology file raises the
contact and sheet resistances that the zap path runs through:

.. list-table:: Magic extraction values, typical and ``hrhc``
   :header-rows: 1

   * - Layer or contact
     - ``ngspice()``
     - ``ngspice(hrhc)``
   * - n+ contact (ndc, nsc)
     - 185 Ohm
     - 280 Ohm
   * - p+ contact (pdc, psc)
     - 585 Ohm
     - 840 Ohm
   * - mcon
     - 9.3 Ohm
     - 23 Ohm
   * - via (m2c)
     - 4.5 Ohm
     - 15 Ohm
   * - via2 and via3 (m3c, via3)
     - 3.41 Ohm
     - 8 Ohm
   * - via4
     - 0.38 Ohm
     - 0.891 Ohm
   * - local interconnect
     - 12.8 Ohm/sq
     - 17 Ohm/sq
   * - metal1 and metal2
     - 0.125 Ohm/sq
     - 0.145 Ohm/sq
   * - metal3 and metal4
     - 0.047 Ohm/sq
     - 0.056 Ohm/sq
   * - metal5
     - 0.029 Ohm/sq
     - 0.036 Ohm/sq

``benches/study/crossings_extract.tcl`` reads ``build/gds/esd_pad.gds``,
flattens the pad with ``flatten -nolabels -dotoplabels`` and extracts it
with the same command sequence as signoff's rc extraction (``extresist
simplify off``, ``port makeall``, ``extract all``, ``extresist all`` with a
threshold of 0 and a tolerance of 1e-6, ``ext2spice extresist on``), in the
style given by ``STYLE``. Only the top cell's labels are kept, because
Magic makes every subcell label a port of the flat cell and then writes no
resistance netlist.

``crossings.tcl`` wraps the flat netlist as the ``esd_pad`` subcircuit. It
divides every diode area by 1e12 and perimeter by 1e6, because Magic writes
them that much larger than the kit's diode model takes under the kit's
scale of 1e-6, and it raises the 11 wire resistors under 1 mOhm to 1 mOhm,
as signoff does. Without either change the first time step stops with
"Timestep too small". The netlist is otherwise left as Magic writes it:
64454 resistors and 31661 capacitors, where signoff reduces the resistor
network exactly and takes its capacitors from a second extraction without
resistance. The same flow is therefore run in the typical style as well,
and the difference between ``ss_hot_typical`` and ``ss_hot_hrhc`` is the
effect of the high-resistance values alone. Note that two extractions of the
same GDS gave PS peaks 0.7 mV apart (5.2908 V and 5.2915 V in the typical
style), because Magic's node order varies from run to run.

Results
-------

.. list-table:: Figures of each run, worse of the 2 ns and 10 ns rises for CORE
   :header-rows: 1

   * - Bench
     - Crossing
     - CORE peak
     - Current at 2 ns
     - Current at 10 ns
     - Run time
     - Rows
   * - ``hbm_ns_1kv``
     - ``ss_hot``
     - 1.466 V
     - 0.682 A
     - 0.655 A
     - 9 s
     - pass
   * - ``hbm_ns_1kv``
     - ``ss_high_hot``
     - 1.446 V
     - 0.682 A
     - 0.655 A
     - 8 s
     - pass
   * - ``hbm_ns_1kv``
     - ``ss_high_cold``
     - 1.624 V
     - 0.682 A
     - 0.655 A
     - 9 s
     - pass
   * - ``hbm_ns_1kv``
     - ``ff_low_hot``
     - 1.466 V
     - 0.682 A
     - 0.655 A
     - 9 s
     - pass
   * - ``hbm_ns_1kv``
     - ``ff_low_cold``
     - 1.642 V
     - 0.683 A
     - 0.655 A
     - 8 s
     - pass
   * - ``hbm_ns_1kv``
     - ``ss_cold_3v0``
     - 1.641 V
     - 0.682 A
     - 0.655 A
     - 10 s
     - pass
   * - ``hbm_ns_1kv``
     - ``ff_hot_3v6``
     - 1.445 V
     - 0.682 A
     - 0.655 A
     - 8 s
     - pass
   * - ``hbm_ns_1kv``
     - ``ss_hot_typical``
     - 1.458 V
     - 0.682 A
     - 0.655 A
     - 55 s
     - pass
   * - ``hbm_ns_1kv``
     - ``ss_hot_hrhc``
     - 1.806 V
     - 0.682 A
     - 0.654 A
     - 57 s
     - pass
   * - ``hbm_ps_1kv``
     - ``ss_hot``
     - 5.278 V
     - 0.678 A
     - 0.652 A
     - 27 s
     - pass
   * - ``hbm_ps_1kv``
     - ``ss_high_hot``
     - 5.246 V
     - 0.680 A
     - 0.652 A
     - 26 s
     - pass
   * - ``hbm_ps_1kv``
     - ``ss_high_cold``
     - 4.949 V
     - 0.681 A
     - 0.652 A
     - 28 s
     - pass
   * - ``hbm_ps_1kv``
     - ``ff_low_hot``
     - 5.170 V
     - 0.680 A
     - 0.652 A
     - 35 s
     - pass
   * - ``hbm_ps_1kv``
     - ``ff_low_cold``
     - 4.878 V
     - 0.679 A
     - 0.652 A
     - 43 s
     - pass
   * - ``hbm_ps_1kv``
     - ``ss_cold_3v0``
     - 4.983 V
     - 0.681 A
     - 0.652 A
     - 48 s
     - pass
   * - ``hbm_ps_1kv``
     - ``ff_hot_3v6``
     - 5.133 V
     - 0.680 A
     - 0.652 A
     - 41 s
     - pass
   * - ``hbm_ps_1kv``
     - ``ss_hot_typical``
     - 5.292 V
     - 0.679 A
     - 0.652 A
     - 219 s
     - pass
   * - ``hbm_ps_1kv``
     - ``ss_hot_hrhc``
     - 5.532 V
     - 0.678 A
     - 0.651 A
     - 139 s
     - pass

Findings
--------

No crossing misses a row. The highest CORE peak is 5.53 V, on the PS path
at ``ss_hot`` with the ``hrhc`` extraction, 0.97 V under the 6.5 V limit.
The delivered current stays between 0.651 A and 0.683 A in every run, well
inside 0.600 A to 0.733 A, because the 1.5 kOhm of the HBM network sets it.

The transistor and passive crossings move the PS peak by less than the CI
corners already span (4.88 V to 5.25 V against 4.84 V to 5.28 V in CI), and
slow transistors with high passives at 85 C stay 0.03 V under ``ss_hot``.
The high passives raise the second stage's series resistor
(``res_high_po_5p73``), which is the likely reason that the CORE peak falls
with them, so ``ss_hot`` with low passives stays the worst pairing.

High wire and contact resistance is the largest effect. On the same
extraction flow it adds 0.24 V to the PS peak (5.29 V to 5.53 V) and 0.35 V
to the NS peak (1.46 V to 1.81 V). Added to signoff's ``ss_hot`` figure, the
PS peak would be 5.52 V. The 1 kV rows therefore hold on the
high-resistance values, as DR10 asks, and no mend or listing is proposed
for them.

The 2 kV rows (``hbm_2kv_ps`` and the others, stretch goals) were not run.
Their PS figure already exceeds 6.5 V at every CI corner on the typical
extraction (6.99 V to 7.79 V), so the high-resistance values can only widen
a miss that is known. DR10's own case, 2 kV PS at ``ss_hot`` with 7.0 V on
the high-resistance values, lies in that row.

Running the study
-----------------

The runs need the built pad (``make``) and a finished signoff run of
``signoff/esd_pad.toml``, whose ``spec/<bench>/tt/cells.spice`` is the
typical netlist. That netlist is the same at every corner. You run
every crossing of both benches with:

.. code-block:: sh

   tclsh benches/study/crossings.tcl hbm_ns_1kv hbm_ps_1kv

``-out`` defaults to ``build/study/crossings`` and ``-signoff`` to
``build/signoff/esd_pad/spec``. ``-only`` takes a list of crossing names.
Each run has its own folder ``<out>/<bench>/<crossing>/`` with
``header.spice``, ``run.sp``, ``cells.spice``, a ``.spiceinit`` holding
signoff's settings (``set num_threads=1``, ``set ngbehavior=hsa``, ``set
ng_nomodcheck``), ``run.log`` and ``post.log``, and the command of each step
in ``run.log.cmd`` and ``post.log.cmd``, with the environment it was given. The deck is the bench's title line,
the header, ``.include cells.spice`` and the rest of ``benches/<bench>.sp``.
The post step is the bench's own, ``tclsh benches/zap_peak.tcl 0.6e-6
zap_2ns.txt zap_10ns.txt`` with ``SIGNOFF_DIR`` set to the run folder. The
Magic extractions are written to ``<out>/extract/ngspice/`` and
``<out>/extract/ngspice_hrhc/``. The script prints a table and exits with 1
when any run misses a row. A step that fails or stops marks its run as
failed, and the other runs go on, so that a run that stops is never read as
a pass.

The figures above come from that command, run on one core with ngspice-45
and Magic 8.3.629 with ``-out`` naming a scratch folder, in a copy of the
files that ``git ls-files`` lists at commit 4cc85f0, with ``make`` run there
to build ``build/gds/esd_pad.gds``. Most of them were run with an earlier
version of ``benches/study/crossings.tcl`` whose arithmetic is the same and
which lacked only the present failure handling, name checks and comments.
With the present script the seven NS runs on the signoff netlist and the NS
run on the hrhc extraction were repeated and gave the same figures, while
the PS runs and the runs on the typical-style own extraction were not
repeated. The signoff netlist was that of a run of ``signoff/esd_pad.toml``
in the main working tree, given with ``-signoff``, written from the pad of
commit bde4f5c, and the pad's layout scripts are the same in both commits. For
``ss_hot`` the header is line for line the one that signoff writes, and the
run gives signoff's CI figures (1.466276 V on NS and 5.27767 V on PS).

``tests/crossings_study.test`` tests the parsing and judging of the script
with the cases in ``tests/cases/crossings_study/``.
