# Guard-ring closure around diodes and transistors
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
KINDS = ("pd2nw", "pfet", "pw2nd", "nfet")
USAGE = "usage: rings.py [--netlist SPICE] GDS [GDS ...]\n"
MODELS = {"diode_pd2nw": "pd2nw", "diode_pw2nd": "pw2nd", "nfet": "nfet", "pfet": "pfet"}


class InputError(Exception):
    pass


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def distance(first, second):
    if not db.Region(first).interacting(db.Region(second)).is_empty():
        return 0.0
    best = None
    for a in first.each_edge():
        for b in second.each_edge():
            gap = min(a.euclidian_distance(b.p1), a.euclidian_distance(b.p2),
                      b.euclidian_distance(a.p1), b.euclidian_distance(a.p2))
            if best is None or gap < best:
                best = gap
    return best


# The innermost ring of a device is the tap region of its own type that lies
# nearest to it (n+ taps in the device's own n-well, p+ taps outside every
# n-well). Any ring further out is farther away than an inner one, so it never
# stands in for an opened inner ring, and a loose tap nearer than the ring is
# taken as an opened ring too. The device is enclosed only if it lies in a hole
# of that nearest region, and a tie goes to a region without such a hole.
def enclosed(device, taps):
    ranked = []
    for tap in taps.each():
        holes = db.Region(tap).holes()
        inside = db.Region(device).not_(holes).is_empty()
        ranked.append((distance(device, tap), inside))
    if not ranked:
        return False
    return min(ranked)[1]


def judge(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    # Read the layers
    diff = region(layout, top, DIFF).merged()
    tap = region(layout, top, TAP)
    nwell = region(layout, top, NWELL).merged()
    poly = region(layout, top, POLY)
    nsdm = region(layout, top, NSDM)
    psdm = region(layout, top, PSDM)
    ntap = tap & nsdm
    ptap = (tap & psdm) - nwell

    # Sort the diffusion into devices by well, implant and gate
    counts = {kind: [0, 0] for kind in KINDS}
    extracted = {kind: 0 for kind in KINDS}
    unjudged = 0
    failures = []
    for shape in diff.each():
        device = db.Region(shape)
        gated = not device.interacting(poly).is_empty()
        well = nwell.overlapping(device)
        if not well.is_empty() and not device.interacting(psdm).is_empty():
            kind = "pfet" if gated else "pd2nw"
            taps = ntap & well
        elif well.is_empty() and not device.interacting(nsdm).is_empty():
            kind = "nfet" if gated else "pw2nd"
            taps = ptap
        else:
            unjudged += 1
            continue
        counts[kind][0] += 1
        extracted[kind] += (device & poly).count() if gated else 1
        if not enclosed(shape, taps):
            counts[kind][1] += 1
            box = shape.bbox().to_dtype(layout.dbu)
            failures.append(f"rings: {path}: {kind} at ({box.left:.3f}, {box.bottom:.3f}) "
                            f"to ({box.right:.3f}, {box.top:.3f}) um is not enclosed")

    # Report each kind
    if sum(count for count, _ in counts.values()) == 0:
        raise InputError(f"no diode or transistor in {path}")
    for kind in KINDS:
        print(f"rings: {path}: {kind}: devices {counts[kind][0]}, unenclosed {counts[kind][1]}")
    if unjudged:
        print(f"rings: {path}: {unjudged} diffusion regions are neither p+ in n-well nor n+ outside it, not judged")
    for line in failures:
        print(line)
    return sum(missing for _, missing in counts.values()), extracted


def netlist_devices(path):
    """Transistors and diodes of each kind in an extracted netlist."""
    try:
        text = open(path).read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}")
    devices = {kind: 0 for kind in KINDS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise InputError(f"line {number} of {path} names no single kit device: {line.strip()}")
        for key, kind in MODELS.items():
            if models[0].startswith(f"sky130_fd_pr__{key}"):
                devices[kind] += 1
    if sum(devices.values()) == 0:
        raise InputError(f"no diode or transistor in {path}")
    return devices


# Each transistor gate and diode finger that the extraction of the first
# layout found must lie in a device that the check judged
def main(arguments):
    netlist = None
    if arguments[:1] == ["--netlist"]:
        if len(arguments) < 2 or arguments[1].startswith("-"):
            sys.stderr.write(USAGE)
            return 2
        netlist, arguments = arguments[1], arguments[2:]
    if not arguments or any(path.startswith("-") for path in arguments):
        sys.stderr.write(USAGE)
        return 2
    total = 0
    try:
        for index, path in enumerate(arguments):
            missing, drawn = judge(path)
            total += missing
            if netlist is not None and index == 0:
                devices = netlist_devices(netlist)
                for kind in KINDS:
                    print(f"rings: {netlist}: {kind}: extracted {devices[kind]}, judged {drawn[kind]}")
                    if devices[kind] != drawn[kind]:
                        raise InputError(f"{netlist} holds {devices[kind]} {kind} devices, "
                                         f"but {path} has {drawn[kind]} in the devices judged")
    except InputError as error:
        sys.stderr.write(f"rings: {error}\n")
        return 1
    print(f"unenclosed = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
