# cosyguard

cosyguard is a Tcl library of layout primitives for the 3.3 V and 5 V devices of the SKY130A open PDK. Each primitive is drawn by a generator that runs inside Magic and paints the cell with Magic's paint commands, so every cell is built from source and no kit cell is copied. The library is made for the ESD-protected antenna pad of a battery-less asset tag. The pad must survive HBM zaps on all four zap paths while it draws only nanoamperes in standby, because the tag lives on harvested energy. The RC-triggered rail clamp `rc_clamp` and the two-stage pad `esd_pad` are built from these primitives. The wake-up receiver of release 2 will be built from them too and is not built yet (see [Open items](#open-items)).

## Tools

You need the following tools on your PATH:

- Magic, for drawing, DRC and extraction
- Netgen, for LVS
- KLayout, for the second DRC deck
- ngspice
- tclsh with the tcltest package
- Python 3 with the `klayout` module, which the tests use to count contact cuts in the built GDS and measure their pitch
- `signoff`, the sign-off command

The SKY130A kit must be installed under `PDK_ROOT`, so that `$PDK_ROOT/sky130A` exists. Export `PDK_ROOT` or pass it to make, as in `make PDK_ROOT=<dir>`. The tests run `python3` unless you name another interpreter in `PYTHON_EXE`.

`signoff` is required. The tests end with `signoff run`, and without it `make test` fails. The last line that `signoff run` prints is its verdict, and only a last line of `SIGNOFF PASS` means that the configuration is signed off. `SIGNOFF OPEN` means that everything that failed is on the open-item list, which is not sign-off.

## Building and testing

Run both commands from the top of the repository.

```
make
make test
```

`make` builds every sample cell from its script in `layout/` into `build/`. Magic draws each cell through the driver `layout/build.tcl`, runs its full DRC and writes the GDS to `build/gds/`, the Magic views to `build/mag/` and Magic's extracted netlist to `build/spice/`. A cell with a DRC error stops the build, and the tail of its log in `build/log/` is printed. To build one cell, name its GDS, for example `make build/gds/clamp_nfet_small.gds`.

`make test` builds first, then runs the tcltest suite with `tclsh tests/all.tcl` and `signoff run` on every configuration in `signoff/`. The suite prints each test file as it runs it and ends with a line of the form `N passed, N failed`. The configuration `signoff/primitives.toml` checks the fourteen sample cells with DRC in Magic and KLayout, LVS with device sizes against the schematics in `schematics/`, and extraction. It also runs two benches on the pad-size cells, `benches/diode_cap.sp` for the capacitance of the diode pair and `benches/clamp_leak.sp` for the off-current of the clamp, against its own rows. Its report is written to `build/signoff/primitives/report.json`. A whole sign-off run takes minutes.

The configuration `signoff/esd_pad.toml` includes the pad's specification table and checks the rail clamp `rc_clamp` with DRC, LVS and extraction, and with three benches on its extracted netlist at the five corners. `benches/rc_clamp_hbm.sp` zaps the rail through the shared network `benches/hbm_network.sp` at 1 kV and 2 kV and both rises, and `benches/release.tcl` reads the hold and the releases from the waveforms. `benches/powerup.sp` ramps the supply linearly from 0 to 3.3 V in 10 us, and `benches/hotplug.sp` steps it in 100 ns. It also checks the pad `esd_pad` with DRC, LVS and an extraction with wire resistance, and runs `benches/leakage.sp`, `benches/pad_cap.sp` and the eight HBM path benches `benches/hbm_ps_1kv.sp` to `benches/hbm_nd_2kv.sp`, with the post step `benches/zap_peak.tcl`, on it. Run one of them with `signoff sim signoff/esd_pad.toml hbm_ps_1kv`. `tclsh calc/pad.tcl` solves the divider of CORE between PAD and the rail at the zap peak. `tclsh benches/kit_diodes.tcl RUN_FOLDER` repeats a finished zap with the kit's ngspice diode cards, which carry the diodes' series resistance. Rows that are not met or not run in CI stay open in `signoff/pending`, so the run ends in `SIGNOFF OPEN`. `doc/esd_pad.rst` is the pad's datasheet. The bench `benches/hbm_source.sp` drives the network into a short, and because signoff does not run a bench that instantiates no cell, `tests/hbm_source.test` runs it in ngspice and holds its figures to the rows. `doc/rc_clamp.rst` is the clamp's datasheet.

The command bench `rings` runs the ring check `checks/rings.py` on the built pad and rail clamp. For every diode and transistor it finds the nearest tap region of the device's own type (n+ in the same n-well for p+ devices, p+ outside every n-well for n+ devices) and counts the device as unenclosed unless it lies in a hole of that region, so an outer latch-up ring never stands in for an opened inner ring. It also holds the number of gates and diode fingers it judged against the extracted netlist. The command bench `zap_metal` (`benches/zap_metal.tcl`) zaps PS and ND at 1 kV and 2 kV on each corner's extracted pad with every clamp finger and every finger of DUP and DDN behind its own 0 V source, writes the zap current and each array's largest finger current, and runs the zap-metal check `checks/zap_metal.py` on the built pad. The check rates every strap over a finger's stripe at the fingers it serves and every other piece of PAD, VDD and VSS metal at the current that must pass it, and prints the narrowest metal width per ampere at each level. The bench `tlp` (`benches/tlp.sp` with `benches/tlp.tcl`) pulses the PS path from a 50 Ohm line and prints the on-resistance of its quasi-static I-V, `tclsh benches/tlp_plot.tcl RUN_FOLDER doc/tlp.svg` draws that I-V against the ESD design window with gnuplot, and the benches `iec` and `cdm` (`benches/iec.sp`, `benches/cdm.sp`, post step `benches/surge.tcl`) zap the pad through the IEC-like and CDM networks of `benches/esd_network.sp`. The scripts `zap_peak.tcl`, `release.tcl`, `tlp.tcl`, `surge.tcl` and `fingers.tcl` read ngspice's wrdata files through one reader, `benches/wrdata.tcl`, which stops on a missing, empty or garbled file, on fewer than two points and on time that runs backwards. The contact allocation study lies outside CI: `make -f layout/study/Makefile` builds its cells and `doc/contacts.rst` gives its commands and figures. The `[[fault]]` entries of `signoff/esd_pad.toml` plant the patches in `tests/faults/` in a copy of the project, and signoff's faults check requires each to fail the check it names. `signoff/slow/esd_pad.toml` adds the one fault whose zaps are too slow for CI, and `signoff run signoff/slow/esd_pad.toml` runs it outside CI.

The hand calculation `calc/trigger.tcl` sizes the clamp and its trigger from the HBM level, the 6.5 V limit, the 10 pF rail and the 10 us ramp, reading the kit's model files, and prints the figures that the benches measure. Run it as `tclsh calc/trigger.tcl`. `tests/trigger.test` holds it against the benches and the extracted resistor.

The hand calculation `calc/contacts.tcl` reads the kit's Magic technology file and prints the contact resistance of each contacted terminal of the diode arrays and the clamp, at the typical and at the high-resistance (hrhc) extraction values. For each diode array it also prints the well spreading resistance in three rows: the gap between the fingers and their taps, the path under the fingers, and their total. Run it as `tclsh calc/contacts.tcl` for the pad-size cells, or name the sample cells you want after it. `tclsh calc/well_extract.tcl` reads the well part of signoff's "rc" extraction of the pad-size diode arrays, and `tests/contacts.test` holds the estimate against it within a factor of 2.

## Using the generators

Start Magic with the kit's startup file and load the package at the Magic prompt.

```
magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

```
lappend auto_path <repo>/lib
package require cosyguard
cosyguard::diode_pw2nd_array -name my_diode -fingers 12 -width 0.85 -length 30
```

Every generator draws into the cell named by `-name` and leaves that cell loaded. Anything already in a cell of that name is erased first. Lengths are given in um on the 0.005 um grid. A parameter that is missing, unknown or out of range stops the generator with a message that names the parameter and its allowed range, for example:

```
diode_pw2nd_array: -width must be a length in um from 0.5 to 10 on the 0.005 um grid, got '12'
```

Every ring and tap stripe is contacted at its pitch parameter in both directions. A ring holds a row of contacts 0.12 um inside its inner edge (centred in a ring narrower than 0.41 um), and as many more rows outward as fit at the pitch, so a wide ring keeps its contacts as close to the devices inside as a narrow one. At the minimum pitch of 0.34 um each row is drawn as one strip, which Magic fills with contacts, and at a wider pitch each contact is drawn on its own.

The fingers of the diode arrays and the drain and source stripes of `clamp_nfet` and `mos_array` hold their contacts in columns along their length, at the minimum pitch. A full column is one strip. A column with fewer contacts than fit is drawn as at most 16 strips at the minimum pitch, spread evenly from one end of the column to the other, and each strip holds its share of the contacts, so the GDS carries exactly the count you asked for and the cell holds few more shapes than a full one. The number of strips is the least of 16, the contact count and one more than the number of missing contacts, so a column of a few contacts keeps single contacts and a nearly full column has one missing contact between each pair of strips.

The diode arrays return the junction area and perimeter and the contact counts that they drew, and `clamp_nfet` and `mos_array` return the total gate width and the drain and source contact counts. Save a cell with Magic's `writeall` or `gds write`.

| Generator | Draws | Ports |
|---|---|---|
| `diode_pw2nd_array` | n+ fingers of `sky130_fd_pr__diode_pw2nd_05v5` in p-well, with a p+ tap stripe between neighbouring fingers, inside a closed p+ ring | C (cathode, finger bus on metal2), A (anode, ring on metal1) |
| `diode_pd2nw_array` | p+ fingers of `sky130_fd_pr__diode_pd2nw_05v5` in an n-well, with an n+ tap stripe between neighbouring fingers, inside a closed n+ ring, and a closed p+ ring outside the well | A (anode, finger bus on metal2), C (cathode, n+ ring on metal1), SUB (p+ ring on metal1) |
| `clamp_nfet` | multi-finger `sky130_fd_pr__nfet_g5v0d10v5` with shared drain and source stripes and the gates strapped at both ends, in blocks separated by body taps, each row of blocks inside its own closed p+ ring | D (drain bus on metal2), S (source bus on metal2), G (top gate bar on metal1), B (lowest ring on metal1) |
| `mos_array` | one multi-finger `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5` in one row, with shared drain and source stripes and the gates strapped at both ends, inside a closed ring of its body tap, p+ for an nfet or n+ in the n-well that holds a pfet | D (drain bus on metal2), S (source bus on metal2), G (top gate bar on metal1), B (ring on metal1) |
| `guard_ring` | a closed p+ or n+ ring around a given box | SUB for a p+ ring or WELL for an n+ ring (metal1) |

### Diode arrays

Both diode generators take the same parameters. When a finger is wider and longer than 3 um, or the ring is wider than 3 um, the finger's metal1 is drawn 0.28 um clear of the metal1 of the taps around it (met1.3b), so with a `-spacing` of 0.27 um or 0.275 um it is drawn 0.01 um or 0.005 um inside each edge of the finger.

| Parameter | Range | Default | Sets |
|---|---|---|---|
| `-fingers` | 1 to 200 | required | number of fingers |
| `-width` | 0.5 to 10 um | required | finger width |
| `-length` | 1 to 100 um | required | finger length |
| `-spacing` | 0.27 to 2 um | 0.27 | gap between a finger and the taps around it |
| `-finger_contacts` | 0 to 10000 | 0 | contacts in each contact column of a finger, from 1 to as many as fit; 0 places as many as fit |
| `-ring_width` | 0.41 to 5 um | 0.41 | width of the ring and of the tap stripes |
| `-ring_pitch` | 0.34 to 20 um | 0.34 | contact pitch in the ring and the tap stripes |
| `-bus_width` | 0.5 to 50 um | 2 | width of the metal2 finger bus |

### Clamp transistor

The clamp draws `-fingers` gates in each block, `-blocks` blocks in each row and `-rows` rows. Finger width stops at 26 um, so that no n+ diffusion lies farther than 15 um from a p+ tap contact (latch-up rule LU.2). This holds at every ring width, because the first row of ring contacts always lies 0.12 um inside the ring's inner edge.

| Parameter | Range | Default | Sets |
|---|---|---|---|
| `-fingers` | even, 2 to 64 | required | gate fingers in each block |
| `-blocks` | 1 to 64 | 1 | blocks in each row, separated by body tap stripes |
| `-rows` | 1 to 8 | 1 | rows, each inside its own p+ ring |
| `-width` | 1 to 26 um | required | finger width |
| `-length` | 0.5 to 10 um | required | gate length |
| `-stripe` | 0.41 to 4 um | 0.41 | width of each drain and source stripe |
| `-drain_contacts` | 0 to 10000 | 0 | contacts in each contact column of a drain stripe, from 1 to as many as fit; 0 places as many as fit |
| `-source_contacts` | 0 to 10000 | 0 | as `-drain_contacts`, for the source stripes |
| `-ring_width` | 0.41 to 5 um | 0.41 | width of the rings and of the body tap stripes |
| `-body_pitch` | 0.34 to 20 um | 0.34 | contact pitch in the rings and the body tap stripes |
| `-bus_width` | 0.5 to 50 um | 2 | width of the metal2 drain and source buses |

### MOS array

`mos_array` draws `-fingers` gates side by side in one row. The stripes between them alternate between source and drain, with a source stripe at each end, so the finger count is even. The gates are joined by a contacted poly bar at each end of the fingers, and the two bars are joined on metal1 beside the first source stripe. Drains are taken up to a metal2 bus above the ring and sources down to one below it. An nfet sits in a p+ ring, and a pfet sits in an n-well that its n+ ring closes.

The latch-up rules LU.2 (nfet) and LU.3 (pfet) set the widest finger. Magic checks them as a reach of 14.915 um from the tap contacts, and the middle of the active area must lie within that reach of either the side columns of the ring or its top and bottom rows. The active area is `-fingers` times the sum of `-stripe` and `-length`, plus one stripe, wide. While it is at most 27.39 um wide, fingers may be up to 50 um wide. A wider array takes fingers up to 26.39 um wide, and a width past that stops the generator with a message that names `-width`, its range for these sizes and the rule.

| Parameter | Range | Default | Sets |
|---|---|---|---|
| `-type` | n or p | required | `nfet_g5v0d10v5` in a p+ ring, or `pfet_g5v0d10v5` in an n-well with an n+ ring |
| `-fingers` | even, 2 to 64 | required | gate fingers |
| `-width` | 0.42 to 50 um, and at most 26.39 um when the active area is wider than 27.39 um | required | finger width |
| `-length` | 0.5 to 20 um | required | gate length |
| `-stripe` | 0.41 to 4 um | 0.41 | width of each drain and source stripe |
| `-drain_contacts` | 0 to 10000 | 0 | contacts in each contact column of a drain stripe, from 1 to as many as fit; 0 places as many as fit |
| `-source_contacts` | 0 to 10000 | 0 | as `-drain_contacts`, for the source stripes |
| `-ring_width` | 0.41 to 5 um | 0.41 | width of the body ring |
| `-ring_pitch` | 0.34 to 20 um | 0.34 | contact pitch in the ring |
| `-bus_width` | 0.5 to 50 um | 2 | width of the metal2 drain and source buses |

### Guard ring

| Parameter | Range | Default | Sets |
|---|---|---|---|
| `-type` | p or n | required | p+ ring, or n+ ring in its own n-well |
| `-oxide` | thin or thick | thin | taps for thin-oxide devices, or for the thick-oxide 5 V devices |
| `-box` | four lengths x0 y0 x1 y1, each from -5000 to 5000 um, with x1 - x0 and y1 - y0 at least 0.3 um and an area of at least 0.14 um2, which keeps the hole in the metal1 ring legal (m1.7) | required | inner edge of the ring |
| `-width` | 0.29 to 20 um | 0.41 | ring width |
| `-pitch` | 0.34 to 20 um | 0.34 | contact pitch |

To put a ring around a cell you have built, take the ring's inner box from `cosyguard::around`, draw the ring at that box, and then place the cell inside with `cosyguard::place <cell>`, which also repeats the cell's port labels in the ring cell. Give `around` the ring's own parameters, because the gap that the ring needs depends on them:

```
cosyguard::diode_pd2nw_array -name my_diode -fingers 2 -width 1 -length 5
set ring {-type n -oxide thick}
cosyguard::guard_ring -name my_ring {*}$ring -box [cosyguard::around my_diode {*}$ring]
cosyguard::place my_diode
```

`cosyguard::around <cell> ?<gap>? <ring parameters>` returns the cell's bounding box grown by the gap in um. It takes the parameters of `guard_ring` other than `-box`, with the same defaults, so `-type` is required. The gap is a length from 0 to 5000 um on the 0.005 um grid. Without a gap, `around` takes the least gap that the spacing rules below allow for that cell and ring, and a gap under it stops with a message that names the least gap and the rule that sets it:

```
around: gap must be at least 0.84 um for a thin-oxide n+ ring 0.41 um wide around my_diode, set by nwell.2a, 1.27 um from the ring's n-well, which reaches 0.25 um inside the ring, to the thin-oxide n-well 0.68 um inside the cell's edge, got '0.5'
```

The least gap follows from what the cell holds near its edge: how far in its n-well lies and whether that well holds thick-oxide devices, and its taps, diffusion, li, metal1 and hvi. For an n+ ring it also counts the ring's own n-well, which reaches 0.18 um inward past the ring's tap on thin oxide and 0.33 um on thick oxide, and further on a thin ring narrower than 0.48 um, where the well keeps its minimum width of 0.84 um. The gap runs from the bounding box, so a cell whose metal2 buses stand out beyond its ring, like `clamp_nfet`, can take a gap of 0. Note that the least gap for an n+ ring keeps the two n-wells apart, so the ring never merges into the well of the cell inside. The least gaps in um for the generators at their default ring and bus widths, inside a ring of the default width, and the rules that set them (hvi.2a from KLayout's deck, the others from the kit's Magic DRC deck), are:

| Cell inside | thin n+ ring | thick n+ ring | thin p+ ring | thick p+ ring |
|---|---|---|---|---|
| `diode_pd2nw_array` | 0.84 (nwell.2a) | 1.65 (nwell.8) | 0.27 (diff/tap.3) | 0.27 (diff/tap.3) |
| `diode_pw2nd_array` | 0.38 (diff/tap.11) | 0.76 (diff/tap.20) | 0.27 (diff/tap.3) | 0.27 (diff/tap.3) |
| `clamp_nfet` | 0 | 0 | 0 | 0 |
| `mos_array -type n` | 1.075 (hvi.5) | 1.245 (hvi.2a) | 0.27 (diff/tap.3) | 1.13 (hvi.2a) |
| `mos_array -type p` | 2.25 (nwell.8) | 2.33 (nwell.8) | 0.43 (diff/tap.20) | 0.915 (hvi.2a) |

A `diode_pd2nw_array` with a wider `-ring_width` has its n-well further in and takes less. A `clamp_nfet` with narrower buses takes more, for example 0.275 um in a thin n+ ring with 0.5 um buses (hvi.5). A ring wider than 3 um keeps its metal1 0.28 um from the cell's (met1.3b). The GDS output draws hvi around the thick-oxide devices, which Magic's DRC does not check and KLayout's deck spaces by 0.7 um (hvi.2a). A thick ring keeps its hvi 0.7 um from the cell's, because closer gaps come out clean at some values and not at others (a pfet array in a thick p+ ring passes KLayout's deck at 0.43 um and fails it at 0.91 um, which the test ring-gap-hvi-window holds), so no larger gap brings the two hvi regions closer than 0.7 um. `tests/ring_gap.test` draws each of these rings at its least gap and, where that gap is above 0, 0.005 um closer. It holds Magic's full DRC clean at the first and failing on the named rule at the second, and for hvi.2a it holds KLayout's deck on the GDS in the same way. The scripts `layout/guard_ring_small.tcl`, `layout/guard_ring_pad.tcl` and `layout/guard_ring_thick_p.tcl` place their rings at gaps above the least.

## Sample cells

Each generator has a sample cell at a small size and one at the size the pad will use, and `mos_array` has both for each type, the wide one sized like an output stage of the trigger chain. Two more cells check a clamp in a wide ring and a thick-oxide p+ ring, and `signoff/primitives.toml` checks all fourteen. Each sample cell has a script in `layout/` and a schematic in `schematics/`, written apart from the layout.

| Cell | Generator and sizes | Ports |
|---|---|---|
| `diode_pw2nd_small` | `diode_pw2nd_array`, 2 fingers of 1 um by 5 um | A, C |
| `diode_pw2nd_pad` | `diode_pw2nd_array`, 10 fingers of 0.85 um by 30 um, 0.75 um ring and tap stripes, 4 um bus | A, C |
| `diode_pd2nw_small` | `diode_pd2nw_array`, 2 fingers of 1 um by 5 um, 6 contacts in each column, 0.68 um ring pitch | A, C, SUB |
| `diode_pd2nw_pad` | `diode_pd2nw_array`, 10 fingers of 0.85 um by 30 um, 0.75 um ring and tap stripes, 4 um bus | A, C, SUB |
| `clamp_nfet_small` | `clamp_nfet`, 4 fingers of 5 um, 1 um long | D, G, S, B |
| `clamp_nfet_pad` | `clamp_nfet`, 8 fingers in each of 8 blocks in 2 rows, 23.5 um wide and 1 um long, 8 um buses | D, G, S, B |
| `guard_ring_small` | `guard_ring`, n+ ring at the default width and pitch, 0.5 um around a one-finger `diode_pw2nd_array` of 1 um by 3 um | A, C, WELL |
| `guard_ring_pad` | `guard_ring`, thick-oxide n+ ring 0.8 um wide with a 0.5 um contact pitch, 1 um around a copy of the pad-size clamp | D, G, S, B, WELL |
| `clamp_nfet_wide_ring` | `clamp_nfet`, 4 fingers of 5 um, 1 um long, in each of 2 blocks, in a 2 um ring with body contacts at 0.68 um pitch | D, G, S, B |
| `guard_ring_thick_p` | `guard_ring`, thick-oxide p+ ring 0.6 um wide with a 0.5 um contact pitch, 1 um around a 2-finger `diode_pd2nw_array` of 1 um by 5 um | A, C, SUB |
| `mos_array_n_small` | `mos_array`, nfet, 2 fingers of 1 um, 0.5 um long | D, G, S, B |
| `mos_array_n_wide` | `mos_array`, nfet, 20 fingers of 10 um, 0.5 um long | D, G, S, B |
| `mos_array_p_small` | `mos_array`, pfet, 2 fingers of 2 um, 0.5 um long | D, G, S, B |
| `mos_array_p_wide` | `mos_array`, pfet, 20 fingers of 10 um, 0.5 um long | D, G, S, B |

## Open items

`signoff/pending` lists everything that is not met yet, one row each, with its key and the reason. A row stays until the item it names is built and passes in its configuration, and a row under which nothing fails any more must be removed. Rows keyed by a configuration, such as `esd_pad:*` or `wakeup_rx:*`, are read by `signoff`, which still runs and prints the listed checks but reports them as open. Rows keyed `cosyguard:` are the project's own and name the cells, studies, benches, planted faults, views and documents still to come. A `cosyguard:miss:` row holds a case that fails or waits for the part that will carry it, with its reason. A row keyed `cosyguard:miss:test:NAME` names a test case of the suite that fails. `tests/all.tcl` runs that case, prints it as a listed miss and leaves it out of the failed count, and it counts the case as a failure once it passes or no longer runs, so that the row is removed. `cosyguard:doc:design_review` stays until every row of the design review table in `doc/design_review.rst` names a test or run that exists in the repository.

## Continuous integration

`.ci/run` installs the Debian packages it uses, runs `make test` and prints `signoff/pending`. It fails when any test or sign-off fails. It must pass with an empty HOME, so nothing in the build or the tests may depend on your home directory.
