# Zap-path metal width per ampere
import math
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
DIODE = (81, 23)
MCON = (67, 44)
METALS = [(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]
VIAS = [(68, 44), (69, 44), (70, 44), (71, 44)]
PINS = [(68, 16), (69, 16), (70, 16), (71, 16), (72, 16)]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]
KINDS = ("nfet", "pd2nw", "pw2nd")

# Metal narrower than SPLIT (um) is cut off the wide metal it joins, so that a
# strap and the bus it feeds are judged at their own currents. A tap stripe
# is a stripe of a diode's ladder that lies within BESIDE (um) of a finger.
# Narrow metal within REACH (um) of via cuts into a wide plate is folded into
# the plate.
SPLIT = 2.0
BESIDE = 1.0
REACH = 1.0
SHOW = 5
USAGE = "usage: zap_metal.py --gds GDS --currents FILE\n"


class InputError(Exception):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise InputError(f"{what} is '{word}', not a number")
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{what} is {word}, not a positive number")
    return value


def read_currents(path):
    """Levels, groups, shares and paths from the bench's currents file."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}")
    levels, groups, shares, paths = {}, {}, {}, []
    for count, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"line {count} of {path}"
        key = words[0]
        if key == "level" and len(words) == 3:
            if words[1] in levels:
                raise InputError(f"{where} repeats level {words[1]}")
            levels[words[1]] = number(words[2], f"the current of {where}")
        elif key == "group" and len(words) == 6:
            name, kind = words[1], words[2]
            if kind not in KINDS:
                raise InputError(f"{where} names kind '{kind}', not one of {', '.join(KINDS)}")
            if name in groups or name == "pin":
                raise InputError(f"{where} repeats or misuses the group name {name}")
            width, length = (number(word, f"a size of {where}") for word in words[3:5])
            if not words[5].isdigit() or int(words[5]) == 0:
                raise InputError(f"{where} gives '{words[5]}' fingers, not a positive count")
            groups[name] = {"kind": kind, "w": width, "l": length, "count": int(words[5])}
        elif key == "share" and len(words) == 4:
            if (words[1], words[2]) in shares:
                raise InputError(f"{where} repeats the share of {words[2]} at {words[1]}")
            shares[(words[1], words[2])] = number(words[3], f"the share of {where}")
        elif key == "path" and len(words) == 4:
            if words[2] == words[3]:
                raise InputError(f"{where} runs a path from {words[2]} to itself")
            paths.append(tuple(words[1:]))
        else:
            raise InputError(f"cannot read {where}: {line.strip()}")

    # Every level needs a share of every group on its paths
    if not levels:
        raise InputError(f"{path} gives no level")
    if not paths:
        raise InputError(f"{path} gives no path")
    for net, first, second in paths:
        for side in (first, second):
            if side != "pin" and side not in groups:
                raise InputError(f"path {net} {first} {second} in {path} names no group {side}")
    for level in levels:
        for name in groups:
            if (level, name) not in shares:
                raise InputError(f"{path} gives no share of group {name} at level {level}")
    for level, name in shares:
        if level not in levels or name not in groups:
            raise InputError(f"{path} gives a share of {name} at {level}, which is no level and group")
    return levels, groups, shares, paths


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def axes(box):
    """Long axes of a box: 'y' for a box taller than wide, both for a square."""
    if box.height() > box.width():
        return ("y",)
    if box.width() > box.height():
        return ("x",)
    return ("x", "y")


def across_gap(first, second, axis):
    """Gap between two boxes across an axis, or None where they do not face."""
    if axis == "y":
        if min(first.top, second.top) <= max(first.bottom, second.bottom):
            return None
        return max(second.left - first.right, first.left - second.right)
    if min(first.right, second.right) <= max(first.left, second.left):
        return None
    return max(second.bottom - first.top, first.bottom - second.top)


def grown_across(box, axis, grow):
    """A box grown across an axis on both sides."""
    if axis == "y":
        return db.Box(box.left - grow, box.bottom, box.right + grow, box.top)
    return db.Box(box.left, box.bottom - grow, box.right, box.top + grow)


def fingers_of(group, layers, dbu):
    """Boxes of the group's fingers: gates of an nfet, diffusion of a diode."""
    size = sorted((round(group["w"] / dbu), round(group["l"] / dbu)))
    kind = group["kind"]
    if kind == "nfet":
        candidates = (layers["diff"] & layers["poly"]) - layers["nwell"]
        candidates = candidates.interacting(layers["nsdm"])
    elif kind == "pd2nw":
        candidates = (layers["diff"] & layers["nwell"]).interacting(layers["psdm"]).interacting(layers["diode"])
    else:
        candidates = (layers["diff"] - layers["nwell"]).interacting(layers["nsdm"]).interacting(layers["diode"])
    found = []
    for polygon in candidates.each():
        box = polygon.bbox()
        if polygon.is_box() and sorted((box.width(), box.height())) == size:
            found.append(box)
    return found


def gate_axes(gates, width):
    """Axes along which gates of a given width run."""
    found = set()
    for polygon in gates.each():
        box = polygon.bbox()
        if box.height() == width:
            found.add("y")
        if box.width() == width:
            found.add("x")
    return tuple(sorted(found))


def stripes_of(group, fingers, layers):
    """Terminal stripes of a group as (box, fingers served, axes)."""
    stripes = []
    if group["kind"] == "nfet":
        gates = db.Region()
        for box in fingers:
            gates.insert(box)

        # Take a source or drain stripe along its gates' width, because a
        # stripe shorter than its gates are long carries its current along
        # its short side
        width = round(group["w"] / layers["dbu"])
        pieces = (layers["diff"] - layers["poly"]).interacting(gates)
        for polygon in pieces.each():
            served = gates.interacting(db.Region(polygon).sized(1))
            stripes.append((polygon.bbox(), float(served.count()), gate_axes(served, width)))
        return stripes

    # Diode fingers carry one share each, and each tap stripe beside them
    # half a share for every finger it faces
    beside = round(BESIDE / layers["dbu"])
    for box in fingers:
        stripes.append((box, 1.0, axes(box)))
    if group["kind"] == "pd2nw":
        taps = (layers["tap"] & layers["nwell"]).interacting(layers["nsdm"]) & layers["nsdm"]
    else:
        taps = ((layers["tap"] - layers["nwell"]) & layers["psdm"])
    band = db.Region()
    for box in fingers:
        for axis in axes(box):
            band.insert(grown_across(box, axis, beside))
    band.merge()
    for polygon in (taps & band).merged().each():
        box = polygon.bbox()
        faced = 0
        for finger in fingers:
            gaps = [across_gap(box, finger, axis) for axis in axes(finger)]
            if any(gap is not None and 0 <= gap <= beside for gap in gaps):
                faced += 1
        if faced:
            stripes.append((box, faced / 2.0, axes(box)))
    return stripes


def clip_boxes(stripes, dbu):
    """Each stripe's box grown across its axes by half the gap to its nearest neighbour."""
    clips = []
    for index, (box, _, directions) in enumerate(stripes):
        clip = box
        for axis in directions:
            nearest = None
            for other, (neighbour, _, _) in enumerate(stripes):
                if other == index:
                    continue
                gap = across_gap(box, neighbour, axis)
                if gap is not None and gap > 0 and (nearest is None or gap < nearest):
                    nearest = gap
            grow = nearest // 2 if nearest is not None else round(BESIDE / dbu)
            clip = clip + grown_across(box, axis, grow)
        clips.append(clip)
    return clips


def cross_section(metal, clip, axis):
    """Narrowest total width of metal across a strap's axis, where it has any."""
    if axis == "y":
        stops = sorted({point.y for polygon in metal.each() for point in polygon.each_point_hull()}
                       | {clip.bottom, clip.top})
        stops = [value for value in stops if clip.bottom <= value <= clip.top]
        bands = [db.Box(clip.left, low, clip.right, high) for low, high in zip(stops, stops[1:]) if high > low]
        lengths = [band.height() for band in bands]
    else:
        stops = sorted({point.x for polygon in metal.each() for point in polygon.each_point_hull()}
                       | {clip.left, clip.right})
        stops = [value for value in stops if clip.left <= value <= clip.right]
        bands = [db.Box(low, clip.bottom, high, clip.top) for low, high in zip(stops, stops[1:]) if high > low]
        lengths = [band.width() for band in bands]
    widths = [(metal & db.Region(band)).area() / length for band, length in zip(bands, lengths)]
    widths = [width for width in widths if width > 0]
    return min(widths) if widths else None


def strap_width(metal, clip, directions):
    """Cross-section of a strap across its stripe's axes. A square stripe has no
    single axis, so the narrower of its two cross-sections is taken."""
    widths = [cross_section(metal, clip, axis) for axis in directions]
    widths = [width for width in widths if width is not None]
    return min(widths) if widths else None


def narrowest(polygon):
    """Narrowest inside width of a polygon, by facing edges."""
    box = polygon.bbox()
    limit = max(box.width(), box.height()) + 1
    pairs = db.Region(polygon).width_check(limit, False, db.Metrics.Projection)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else min(box.width(), box.height())


class Grid:
    """Pieces binned by bounding box for point and touch look-ups."""

    def __init__(self, step):
        self.step = step
        self.bins = {}

    def cells(self, box):
        for i in range(box.left // self.step, box.right // self.step + 1):
            for j in range(box.bottom // self.step, box.top // self.step + 1):
                yield i, j

    def add(self, key, polygon):
        for cell in self.cells(polygon.bbox()):
            self.bins.setdefault(cell, []).append((key, polygon))

    def near(self, box):
        seen = {}
        for cell in self.cells(box):
            for key, polygon in self.bins.get(cell, []):
                seen[key] = polygon
        return seen.items()


def build_pieces(layers, stripes, dbu):
    """Cut every metal layer into wide, narrow and strap pieces."""
    split = round(SPLIT / dbu / 2)
    pieces = []
    grids = []
    clips = clip_boxes(stripes, dbu)
    clip_region = db.Region()
    for clip in clips:
        clip_region.insert(clip)
    clip_region.merge()
    for level, metal in enumerate(layers["metal"]):
        grid = Grid(round(20 / dbu))
        wide = metal.sized(-split, 2).sized(split, 2) & metal
        narrow = metal - wide
        for polygon in wide.each():
            pieces.append({"level": level, "polygon": polygon, "kind": "wide"})
        for polygon in (narrow - clip_region).each():
            pieces.append({"level": level, "polygon": polygon, "kind": "narrow"})
        for index, clip in enumerate(clips):
            strap = narrow & db.Region(clip)
            for polygon in strap.each():
                pieces.append({"level": level, "polygon": polygon, "kind": "strap", "stripe": index})
        for key in range(len(pieces)):
            if pieces[key]["level"] == level:
                grid.add(key, pieces[key]["polygon"])
        grids.append(grid)
    return pieces, grids, clips


def connect(pieces, grids, layers):
    """Edges between pieces that touch on one layer or share a via cut."""
    edges = {key: set() for key in range(len(pieces))}
    for key, piece in enumerate(pieces):
        grown = db.Region(piece["polygon"]).sized(1)
        for other, polygon in grids[piece["level"]].near(piece["polygon"].bbox().enlarged(1, 1)):
            if other != key and other not in edges[key] and not (grown & db.Region(polygon)).is_empty():
                edges[key].add(other)
                edges[other].add(key)
    for level, cuts in enumerate(layers["vias"]):
        for cut in cuts.each():
            centre = cut.bbox().center()
            below = [key for key, polygon in grids[level].near(db.Box(centre, centre)) if polygon.inside(centre)]
            above = [key for key, polygon in grids[level + 1].near(db.Box(centre, centre)) if polygon.inside(centre)]
            for low in below:
                for high in above:
                    edges[low].add(high)
                    edges[high].add(low)
    return edges


def absorb(pieces, edges, vias, reach):
    """Fold narrow metal into a wide piece on the next layer where no part of
    it lies farther than reach from a via cut into that piece, because its
    current then flows down the cuts rather than along it. Returns the new
    edges and the piece that each piece stands in."""
    standin = {key: key for key in edges}
    for key, piece in enumerate(pieces):
        if piece["kind"] == "wide":
            continue
        metal = db.Region(piece["polygon"])
        for other in edges[key]:
            plate = pieces[other]
            if plate["kind"] != "wide" or plate["level"] == piece["level"]:
                continue
            cuts = vias[min(piece["level"], plate["level"])] & metal & db.Region(plate["polygon"])
            if not cuts.is_empty() and (metal - cuts.sized(reach, 2)).is_empty():
                standin[key] = other
                break
    folded = {key: set() for key in edges if standin[key] == key}
    for key, others in edges.items():
        for other in others:
            first, second = standin[key], standin[other]
            if first != second:
                folded[first].add(second)
                folded[second].add(first)
    return folded, standin


def components(edges):
    """Connected component number of every piece."""
    owner = {}
    count = 0
    for start in edges:
        if start in owner:
            continue
        owner[start] = count
        stack = [start]
        while stack:
            node = stack.pop()
            for other in edges[node]:
                if other not in owner:
                    owner[other] = count
                    stack.append(other)
        count += 1
    return owner


def cut_currents(edges, root, injection):
    """Current that must pass through each node on its way to root.

    A node that splits a part of the graph off from root carries everything
    injected into that part. Tarjan's low-link search finds those parts."""
    order, low, total, passing = {root: 0}, {root: 0}, {}, {}
    total[root] = injection.get(root, 0.0)
    stack = [(root, None, iter(edges[root]))]
    while stack:
        node, parent, neighbours = stack[-1]
        advanced = False
        for other in neighbours:
            if other == parent:
                continue
            if other in order:
                low[node] = min(low[node], order[other])
                continue
            order[other] = low[other] = len(order)
            total[other] = injection.get(other, 0.0)
            stack.append((other, node, iter(edges[other])))
            advanced = True
            break
        if advanced:
            continue
        stack.pop()
        if parent is not None:
            low[parent] = min(low[parent], low[node])
            total[parent] += total[node]
            if low[node] >= order[parent] and parent != root:
                passing[parent] = passing.get(parent, 0.0) + total[node]
    return passing, total


def judge(gds, currents):
    levels, groups, shares, paths = read_currents(currents)
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        raise InputError(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    dbu = layout.dbu
    print(f"zap_metal: reading {gds}, top cell {top.name}")
    sys.stdout.flush()

    # Read the layers
    layers = {name: region(layout, top, pair).merged() for name, pair in
              (("diff", DIFF), ("tap", TAP), ("poly", POLY), ("nwell", NWELL), ("nsdm", NSDM),
               ("psdm", PSDM), ("diode", DIODE))}
    layers["dbu"] = dbu
    layers["metal"] = [region(layout, top, pair).merged() for pair in METALS]
    layers["vias"] = [region(layout, top, pair) for pair in VIAS]
    layers["mcon"] = region(layout, top, MCON)

    # Find each group's fingers and their terminal stripes
    stripes, owners = [], []
    for name, group in groups.items():
        fingers = fingers_of(group, layers, dbu)
        print(f"zap_metal: group {name}: {len(fingers)} {group['kind']} fingers of "
              f"{group['w']:g} x {group['l']:g} um")
        if len(fingers) != group["count"]:
            raise InputError(f"{gds} holds {len(fingers)} fingers of group {name}, "
                             f"but the currents file counts {group['count']}")
        for stripe in stripes_of(group, fingers, layers):
            stripes.append(stripe)
            owners.append(name)

    # Cut the metal into pieces and join them
    pieces, grids, clips = build_pieces(layers, stripes, dbu)
    edges, standin = absorb(pieces, connect(pieces, grids, layers), layers["vias"], round(REACH / dbu))
    owner = components(edges)
    print(f"zap_metal: {len(pieces)} metal pieces, {len(stripes)} terminal stripes")
    sys.stdout.flush()

    # Name the nets by the top cell's pin labels
    nets = {}
    for level, (pin_pair, label_pair) in enumerate(zip(PINS, LABELS)):
        pin_index = layout.find_layer(*pin_pair)
        label_index = layout.find_layer(*label_pair)
        if label_index is None:
            continue
        boxes = [shape.bbox() for shape in top.shapes(pin_index).each()] if pin_index is not None else []
        for shape in top.shapes(label_index).each():
            if not shape.is_text():
                continue
            spot = db.Point(shape.text.x, shape.text.y)
            box = next((box for box in boxes if box.contains(spot)), db.Box(spot, spot))
            touched = {standin[key] for key, polygon in grids[level].near(box)
                       if not db.Region(polygon).interacting(db.Region(box)).is_empty()}
            if touched:
                nets.setdefault(shape.text.string, []).append(touched)

    # Join each stripe to the metal1 above its contacts
    terminals = []
    for index, (box, _, _) in enumerate(stripes):
        cuts = layers["mcon"] & db.Region(box)
        joined = set()
        for key, polygon in grids[0].near(box):
            if not (cuts & db.Region(polygon)).is_empty():
                joined.add(standin[key])
        if not joined:
            raise InputError(f"the {owners[index]} stripe at {box.to_dtype(dbu)} has no metal1 over its contacts")
        found = {owner[key] for key in joined}
        if len(found) != 1:
            raise InputError(f"the {owners[index]} stripe at {box.to_dtype(dbu)} touches more than one net")
        terminals.append((joined, found.pop()))

    # Take as a stripe's own straps the strap pieces over it that its contacts
    # reach through one another
    own = set()
    for index, (joined, _) in enumerate(terminals):
        stack = [key for key in joined if pieces[key].get("stripe") == index]
        while stack:
            key = stack.pop()
            if key in own:
                continue
            own.add(key)
            stack.extend(other for other in edges[key] if pieces[other].get("stripe") == index)

    # Find each path's net and the stripes of its two sides on it
    current = {level: {} for level in levels}
    for net, first, second in paths:
        if net not in nets:
            raise InputError(f"{gds} has no pin labelled {net} in its top cell")
        component = {owner[key] for touched in nets[net] for key in touched}
        if len(component) != 1:
            raise InputError(f"the pins labelled {net} lie on {len(component)} separate metal nets")
        component = component.pop()
        ends = {}
        for side in (first, second):
            if side == "pin":
                ends[side] = None
                continue
            ends[side] = [index for index, (_, on) in enumerate(terminals)
                          if owners[index] == side and on == component]
            if not ends[side]:
                raise InputError(f"group {side} has no stripe on net {net}")
        print(f"zap_metal: path {net} {first} {second}: " +
              ", ".join(f"{side} {len(ends[side])} stripes" for side in ends if ends[side] is not None))

        # Inject a unit share at every stripe of one side and return it at the
        # other side, which is joined into the root
        for source, sink in ((first, second), (second, first)):
            if source == "pin":
                continue
            graph = {key: set(edges[key]) for key in edges if owner[key] == component}
            root = "root"
            graph[root] = set()
            returns = [key for touched in nets[net] for key in touched] if sink == "pin" else \
                [key for index in ends[sink] for key in terminals[index][0]]
            for key in returns:
                graph[root].add(key)
                graph[key].add(root)
            injection = {}
            for index in ends[source]:
                node = ("stripe", index)
                graph[node] = set(terminals[index][0])
                for key in terminals[index][0]:
                    graph[key].add(node)
                injection[node] = stripes[index][1]
            passing, _ = cut_currents(graph, root, injection)
            whole = sum(injection.values())

            # Scale by each level's share; a piece that every stripe must pass
            # carries at least the whole zap current
            for level, zap in levels.items():
                share = shares[(level, source)]
                for key, amps in passing.items():
                    if not isinstance(key, int):
                        continue
                    amps *= share
                    if passing[key] >= whole * (1 - 1e-9):
                        amps = max(amps, zap)
                    current[level][key] = max(current[level].get(key, 0.0), amps)

    # Judge a strap at its stripe's share, or more where other stripes'
    # current must pass it too, and every other piece at what must pass it
    result = {}
    for level in levels:
        judged = []
        for key, piece in enumerate(pieces):
            if standin[key] != key:
                continue
            amps = current[level].get(key, 0.0)
            index = piece.get("stripe")
            if key in own:
                amps = max(amps, stripes[index][1] * shares[(level, owners[index])])
                width = strap_width(db.Region(piece["polygon"]), clips[index], stripes[index][2])
                what = f"{owners[index]} strap"
            elif amps > 0:
                width = narrowest(piece["polygon"])
                what = f"{piece['kind']} metal"
            else:
                continue
            if width is None:
                raise InputError(f"no width was found across the {what} at {piece['polygon'].bbox().to_dtype(dbu)}")
            judged.append((width * dbu / amps, width * dbu, amps, key, what))
        if not judged:
            raise InputError(f"no zap-path metal was judged at {level}")
        judged.sort()
        for ratio, width, amps, key, what in judged[:SHOW]:
            box = pieces[key]["polygon"].bbox().to_dtype(dbu)
            print(f"# {level}: {ratio:.3f} um/A, {what} on metal{pieces[key]['level'] + 1} "
                  f"{width:.3f} um wide at {amps:.5g} A, ({box.left:.3f}, {box.bottom:.3f}) to "
                  f"({box.right:.3f}, {box.top:.3f})")
        print(f"# {level}: {len(judged)} pieces judged, zap current {levels[level]:.5g} A")
        result[level] = judged[0][0]
    return result


def main(arguments):
    options = {}
    while arguments:
        if len(arguments) < 2 or arguments[0] not in ("--gds", "--currents") or arguments[0] in options:
            sys.stderr.write(USAGE)
            return 2
        options[arguments[0]] = arguments[1]
        arguments = arguments[2:]
    if set(options) != {"--gds", "--currents"}:
        sys.stderr.write(USAGE)
        return 2
    try:
        result = judge(options["--gds"], options["--currents"])
    except InputError as error:
        sys.stderr.write(f"zap_metal: {error}\n")
        return 1
    for level, ratio in result.items():
        print(f"um_per_a_{level} = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
