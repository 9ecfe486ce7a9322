# Contact pitch of tap cuts in a GDS
import sys

import klayout.db as db

LICON = (66, 44)
TAP = (65, 44)
HVI = (75, 20)
IMPLANT = {"n": (93, 44), "p": (94, 20)}
USAGE = "usage: pitch.py GDS n|p [thick]\n"


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def nearest_steps(centres):
    """Spacing between neighbouring cut centres that share a row or a column."""
    rows = {}
    columns = {}
    for x, y in centres:
        rows.setdefault(y, []).append(x)
        columns.setdefault(x, []).append(y)
    steps = []
    for line in list(rows.values()) + list(columns.values()):
        line.sort()
        steps.extend(b - a for a, b in zip(line, line[1:]))
    return steps


def main(arguments):
    if len(arguments) not in (2, 3) or arguments[0].startswith("-") or arguments[1] not in IMPLANT \
            or arguments[2:] not in ([], ["thick"]):
        sys.stderr.write(USAGE)
        return 2
    path, kind = arguments[0], arguments[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        sys.stderr.write(f"pitch: cannot read {path}: {error}\n")
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.stderr.write(f"pitch: {path} has {len(tops)} top cells, not one\n")
        return 1
    top = tops[0]

    # Keep cuts on taps of one implant, and under the thick-oxide marker if asked
    cuts = region(layout, top, LICON).interacting(region(layout, top, TAP))
    cuts = cuts.interacting(region(layout, top, IMPLANT[kind]))
    if arguments[2:] == ["thick"]:
        cuts = cuts.interacting(region(layout, top, HVI))
    cuts.merged_semantics = False
    centres = [(box.center().x, box.center().y) for box in (polygon.bbox() for polygon in cuts.each())]
    if len(centres) < 2:
        sys.stderr.write(f"pitch: {path} has {len(centres)} {kind}+ tap cuts, fewer than two\n")
        return 1
    steps = nearest_steps(centres)
    if not steps:
        sys.stderr.write(f"pitch: no two {kind}+ tap cuts in {path} share a row or a column\n")
        return 1
    print(f"cuts = {len(centres)}")
    print(f"pitch_um = {min(steps) * layout.dbu:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
