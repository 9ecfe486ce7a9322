# Diffusion contact cuts in a GDS, by implant
import sys

import klayout.db as db

LICON = (66, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def main(arguments):
    if len(arguments) != 1 or arguments[0].startswith("-"):
        sys.stderr.write("usage: cuts.py GDS\n")
        return 2
    layout = db.Layout()
    try:
        layout.read(arguments[0])
    except Exception as error:
        sys.stderr.write(f"cuts: cannot read {arguments[0]}: {error}\n")
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.stderr.write(f"cuts: {arguments[0]} has {len(tops)} top cells, not one\n")
        return 1
    top = tops[0]

    # Keep cuts on diffusion only, away from poly
    cuts = region(layout, top, LICON).not_interacting(region(layout, top, POLY))
    n_cuts = cuts.interacting(region(layout, top, NSDM)).count()
    p_cuts = cuts.interacting(region(layout, top, PSDM)).count()
    if n_cuts + p_cuts == 0:
        sys.stderr.write(f"cuts: no diffusion contact in {arguments[0]}\n")
        return 1
    print(f"n_cuts = {n_cuts}")
    print(f"p_cuts = {p_cuts}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
