#!/usr/bin/env python3
# Layout structure check

import os
import sys

import klayout.db as db

# GDS layers of the kit as Magic writes them
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Centres closer than this share a row or column of MiM units, nm
GRID_TOLERANCE = 10

# Conductors from a tap up to metal5, with the via between each pair
METAL_STACK = (
    ("tap", "licon", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3_plain", "met4"),
    ("capm", "via3_top", "met4"),
    ("met4", "via4", "met5"),
)
METAL_LAYERS = ("tap", "li1", "met1", "met2", "met3", "capm", "met4", "met5")

# Supply port that each kind of guard ring must reach
SUPPLIES = {"p-tap": "vss", "n-tap": "vdd"}


class Unplaced(Exception):
    """A shape that fits no strip, ring or array."""


class Unreadable(Exception):
    """A file that holds no cell to check."""


def um(value):
    return f"{value / 1000:.3f}"


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def at(point):
    return f"({um(point.x)}, {um(point.y)}) um"


def where(box):
    return at(box.center())


def span(box):
    return f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}) um"


def inner_point(polygon):
    # Magic draws only Manhattan shapes, so the first trapezoid is a box
    piece = polygon.decompose_trapezoids(db.Polygon.TD_simple)[0]
    if piece.is_box():
        return piece.bbox().center()
    points = list(piece.each_point_hull())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


class Layout:
    """One cell read from GDS, with its shapes and extracted nets."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise Unreadable("no such file")
        layout = db.Layout()
        try:
            layout.read(path)
        except Exception as error:
            raise Unreadable(f"unreadable GDS ({str(error).splitlines()[0]})")
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{len(tops)} top cells, where one is expected")
        self.layout = layout
        self.top = tops[0]
        self.name = self.top.name

        # Flat shapes of each layer
        self.shapes = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                self.shapes[name] = db.Region()
            else:
                # Shapes that touch only at a corner stay apart, as a ring cut at one corner is open
                self.shapes[name] = db.Region(self.top.begin_shapes_rec(index)).merged(True, 0)
        self.extract()

    def index(self, name, table=LAYERS):
        layer, datatype = table[name]
        found = self.layout.find_layer(layer, datatype)
        if found is None:
            found = self.layout.layer(layer, datatype)
        return found

    # Nets through every contact and via, extracted flat: a hierarchical
    # extraction numbers the nets of each placed cell on its own, so a net
    # inside a block and another at the top can carry the same number
    def extract(self):
        l2n = db.LayoutToNetlist(self.name, self.layout.dbu)
        layer = {}
        for name in LAYERS:
            layer[name] = self.shapes[name].dup()
            l2n.register(layer[name], name)
        text = {}
        for name in LABELS:
            text[name] = db.Texts(self.top.begin_shapes_rec(self.index(name, LABELS)))
            l2n.register(text[name], name + "_label")

        # Devices split their diffusion, and the MiM top plate sits between metal3 and via3
        derived = {
            "sd": layer["diff"] - layer["poly"],
            "ntap": layer["tap"] & layer["nwell"],
            "ptap": layer["tap"] - layer["nwell"],
            "via3_top": layer["via3"] & layer["capm"],
            "via3_plain": layer["via3"] - layer["capm"],
        }
        for name, region in derived.items():
            l2n.register(region, name)
        layer.update(derived)

        for name in ("sd", "ntap", "ptap", "poly", "li1", "met1", "met2", "met3", "met4", "met5", "nwell", "capm"):
            l2n.connect(layer[name])
        for lower, via, upper in (
            ("sd", "licon", "li1"),
            ("ntap", "licon", "li1"),
            ("ptap", "licon", "li1"),
            ("poly", "licon", "li1"),
            *METAL_STACK[1:],
        ):
            l2n.connect(layer[lower], layer[via])
            l2n.connect(layer[via], layer[upper])
        l2n.connect(layer["nwell"], layer["ntap"])
        for name in LABELS:
            l2n.connect(layer[name], text[name])
        l2n.extract_netlist()
        self.l2n = l2n
        self.layer = layer

    # Net under a point of one layer, or None
    def net(self, name, point):
        return self.l2n.probe_net(self.layer[name], point)

    def net_of(self, name, polygon):
        return self.net(name, inner_point(polygon))

    # Every label, as its text, the cell that holds it, its layer and its place in the top cell
    def labels(self):
        found = []
        for name, (layer, datatype) in LABELS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    found.append({
                        "text": text.string,
                        "cell": self.layout.cell(shapes.cell_index()).name,
                        "layer": name,
                        "point": db.Point(text.x, text.y),
                    })
                shapes.next()
        return found


def same(first, second):
    return first is not None and second is not None and first.cluster_id == second.cluster_id


def label(net):
    return "no net" if net is None else net.expanded_name()


# Ring: every tap is one closed shape, and every gate lies in a ring's hole
def check_ring(cell):
    taps = list(cell.shapes["tap"].each())
    gates = cell.shapes["diff"] & cell.shapes["poly"]
    if not taps and gates.is_empty():
        return "N/A", "no tap and no gate"
    if not taps:
        return "FAIL", f"{count(gates.count(), 'gate')} and no guard ring"

    holes = db.Region()
    for tap in taps:
        if tap.holes() != 1:
            kind = "is open" if tap.holes() == 0 else f"has {tap.holes()} holes"
            return "FAIL", f"the tap at {where(tap.bbox())} {kind}, where a closed ring is expected"
        holes.insert(db.Polygon(list(tap.each_point_hole(0))))

    outside = gates - holes
    if not outside.is_empty():
        return "FAIL", f"the gate at {where(outside.bbox())} lies outside every ring's hole"
    return "PASS", f"{count(len(taps), 'closed ring')} around {count(gates.count(), 'gate')}"


# One strip: its gates in order, each with the nets of its two diffusion sides
def strip_fingers(cell, strip, gates, pieces):
    fingers = []
    for gate in gates.interacting(db.Region(strip)).each():
        sides = list(pieces.interacting(db.Region(gate)).each())
        if len(sides) != 2:
            raise Unplaced(f"the gate at {where(gate.bbox())} has {len(sides)} diffusion sides, where two are expected")
        first, second = (piece.bbox().center() for piece in sides)
        across = "x" if abs(first.x - second.x) > abs(first.y - second.y) else "y"
        fingers.append({
            "box": gate.bbox(),
            "across": across,
            "gate": cell.net_of("poly", gate),
            "sides": [cell.net_of("sd", piece) for piece in sides],
        })
    if not fingers:
        raise Unplaced(f"the diffusion at {where(strip.bbox())} holds no gate")
    axes = {finger["across"] for finger in fingers}
    if len(axes) != 1:
        raise Unplaced(f"the gates of the strip at {where(strip.bbox())} run in two directions")
    axis = axes.pop()
    fingers.sort(key=lambda finger: finger["box"].center().x if axis == "x" else finger["box"].center().y)
    return fingers, axis


def body_nets(cell, strip):
    point = inner_point(strip)
    if cell.shapes["nwell"].interacting(db.Region(strip)).count():
        return [cell.net("nwell", point)]
    return [cell.net_of("ptap", tap) for tap in cell.layer["ptap"].each()]


def is_off(finger, body):
    gate = finger["gate"]
    if any(same(gate, net) for net in body):
        return True
    return all(same(gate, net) for net in finger["sides"])


def describe(finger):
    source, drain = finger["sides"]
    return f"gate {label(finger['gate'])}, diffusion {label(source)} and {label(drain)}"


# MOS dummies: the gate at each end of a strip is an off device beside an active finger
def check_dummies(cell):
    gates = cell.shapes["diff"] & cell.shapes["poly"]
    if gates.is_empty():
        return "N/A", "no gate"
    pieces = cell.shapes["diff"] - cell.shapes["poly"]
    strips = sorted(cell.shapes["diff"].each(), key=lambda strip: (strip.bbox().bottom, strip.bbox().left))
    for strip in strips:
        fingers, axis = strip_fingers(cell, strip, gates, pieces)
        body = body_nets(cell, strip)
        ends = ("left", "right") if axis == "x" else ("bottom", "top")
        if not any(not is_off(finger, body) for finger in fingers):
            return "FAIL", f"the strip at {where(strip.bbox())} has no active finger"
        for end, finger in zip(ends, (fingers[0], fingers[-1])):
            if not is_off(finger, body):
                return "FAIL", (f"the {end} end gate of the strip at {where(strip.bbox())} is an active finger "
                                f"({describe(finger)}), where an off dummy is expected")
    return "PASS", f"off dummies at both ends of {count(len(strips), 'strip')}"


def grid_lines(values):
    lines = []
    for value in sorted(values):
        if not lines or value - lines[-1] > GRID_TOLERANCE:
            lines.append(value)
    return lines


def place(value, lines, what):
    for number, line in enumerate(lines):
        if abs(value - line) <= GRID_TOLERANCE:
            return number
    raise Unplaced(f"a MiM unit at {um(value)} um lies on no {what}")


def even(lines, what):
    steps = [second - first for first, second in zip(lines, lines[1:])]
    if steps and max(steps) - min(steps) > GRID_TOLERANCE:
        return f"the MiM {what}s are not evenly spaced (steps of {um(min(steps))} to {um(max(steps))} um)"
    return None


# MiM dummies: a complete ring of dummy units, each with both plates on one net
def check_mim(cell):
    units = list(cell.shapes["capm"].each())
    if not units:
        return "N/A", "no MiM unit"
    sizes = {(unit.bbox().width(), unit.bbox().height()) for unit in units}
    if len(sizes) != 1:
        raise Unplaced(f"the MiM units come in {len(sizes)} sizes, where one is expected")

    # Place each unit on the grid
    centres = [unit.bbox().center() for unit in units]
    columns = grid_lines(centre.x for centre in centres)
    rows = grid_lines(centre.y for centre in centres)
    for lines, what in ((columns, "column"), (rows, "row")):
        problem = even(lines, what)
        if problem:
            return "FAIL", problem
    grid = {}
    for unit, centre in zip(units, centres):
        key = (place(centre.y, rows, "row"), place(centre.x, columns, "column"))
        if key in grid:
            raise Unplaced(f"two MiM units share row {key[0] + 1}, column {key[1] + 1}")
        top = cell.net_of("capm", unit)
        bottom = cell.net("met3", centre)
        if bottom is None:
            raise Unplaced(f"the MiM unit at {where(unit.bbox())} has no metal3 bottom plate")
        grid[key] = {"box": unit.bbox(), "dummy": same(top, bottom), "top": top, "bottom": bottom}

    # Ring and inside
    active = 0
    for row in range(len(rows)):
        for column in range(len(columns)):
            place_name = f"row {row + 1}, column {column + 1}"
            unit = grid.get((row, column))
            on_ring = row in (0, len(rows) - 1) or column in (0, len(columns) - 1)
            if unit is None:
                part = "the dummy ring" if on_ring else "the array"
                return "FAIL", f"no MiM unit at {place_name}, a gap in {part}"
            if on_ring and not unit["dummy"]:
                return "FAIL", (f"the MiM unit at {place_name} {where(unit['box'])} lies on the outer ring with "
                                f"its plates on two nets ({label(unit['top'])} and {label(unit['bottom'])})")
            if not unit["dummy"]:
                active += 1
    if active == 0:
        return "FAIL", "no active MiM unit inside the dummy ring"
    dummies = len(grid) - active
    return "PASS", (f"{count(dummies, 'dummy unit')} ring {count(active, 'active unit')} "
                   f"on {len(rows)} x {len(columns)} places")


class MetalNets:
    """Flat nets of one cell through taps, contacts, metal and vias alone."""

    def __init__(self, cell, labels):
        layers = {name: cell.shapes[name].dup() for name in ("tap", "licon", "li1", "mcon", "met1", "via", "met2",
                                                             "via2", "met3", "capm", "met4", "via4", "met5")}
        layers["via3_top"] = cell.shapes["via3"] & cell.shapes["capm"]
        layers["via3_plain"] = cell.shapes["via3"] - cell.shapes["capm"]
        l2n = db.LayoutToNetlist(cell.name, cell.layout.dbu)
        for name, region in layers.items():
            l2n.register(region, name)
        for name in METAL_LAYERS:
            l2n.connect(layers[name])
        for lower, via, upper in METAL_STACK:
            l2n.connect(layers[lower], layers[via])
            l2n.connect(layers[via], layers[upper])
        l2n.extract_netlist()
        self.l2n = l2n
        self.layers = layers
        self.labels = labels

    def net(self, name, point):
        return self.l2n.probe_net(self.layers[name], point)

    def names_on(self, net, top):
        names = set()
        for label in self.labels:
            if same(net, self.net(label["layer"], label["point"])):
                names.add(label["text"] if label["cell"] == top else f"{label['text']} in {label['cell']}")
        return sorted(names)

    # Highest conductor of a net, by its place in the stack
    def highest(self, net):
        reached = "tap"
        for name in ("li1", "met1", "met2", "met3", "met4", "met5"):
            if not self.l2n.shapes_of_net(net, self.layers[name], True).is_empty():
                reached = name
        return reached


def ring_kind(cell, ring):
    body = db.Region(ring)
    if (body & cell.shapes["nwell"]).is_empty():
        return "p-tap"
    if (body - cell.shapes["nwell"]).is_empty():
        return "n-tap"
    return None


# Ring ties: every guard ring of a block reaches its supply port through metal
def check_ties(cell):
    labels = cell.labels()
    ports = {name: [label for label in labels if label["cell"] == cell.name and label["text"] == name]
             for name in ("vdd", "vss")}
    if not ports["vdd"] and not ports["vss"]:
        return "N/A", "no vdd or vss label at the top level"
    placed = list(cell.top.each_inst())
    for name, other in (("vdd", "vss"), ("vss", "vdd")):
        if ports[name] and not ports[other]:
            # Rows may name a source net vdd, so a flat cell with one label is taken as a primitive
            if not placed:
                return "N/A", f"a {name} label but no {other} label, in a cell that places no other cell"
            return "FAIL", f"a {name} label but no {other} label at the top level"
        if len(ports[name]) > 1:
            return "FAIL", f"{len(ports[name])} {name} labels at the top level, where one is expected"

    # Supply nets at the port labels
    nets = MetalNets(cell, labels)
    supply = {}
    for name, (port,) in ports.items():
        supply[name] = nets.net(port["layer"], port["point"])
        if supply[name] is None:
            return "FAIL", f"the {name} label at {at(port['point'])} lies on no {port['layer']} shape"
    if same(supply["vdd"], supply["vss"]):
        return "FAIL", "the vdd and vss labels lie on one net"

    rings = sorted((tap for tap in cell.shapes["tap"].each() if tap.holes() > 0),
                   key=lambda ring: (ring.bbox().bottom, ring.bbox().left))
    if not rings:
        return "FAIL", "no guard ring in a cell with vdd and vss labels"

    # Each ring's own net against its supply
    counts = {kind: 0 for kind in SUPPLIES}
    problems = []
    for ring in rings:
        kind = ring_kind(cell, ring)
        if kind is None:
            problems.append(f"the tap ring at {span(ring.bbox())} lies across an n-well edge")
            continue
        counts[kind] += 1
        port = SUPPLIES[kind]
        net = nets.net("tap", inner_point(ring))
        if net is None:
            raise Unplaced(f"the tap ring at {span(ring.bbox())} has no net")
        if same(net, supply[port]):
            continue
        reached = ", ".join(nets.names_on(net, cell.name)) or "no label"
        problems.append(f"the {kind} ring at {span(ring.bbox())} is not tied by metal to {port}, "
                      f"its metal reaches {reached}, up to {nets.highest(net)}")
    if problems:
        return "FAIL", problems
    return "PASS", " and ".join(f"{count(counts[kind], kind + ' ring')} on {SUPPLIES[kind]}" for kind in SUPPLIES)


RULES = (("ring", check_ring), ("mos-dummies", check_dummies), ("mim-dummies", check_mim),
         ("ring-ties", check_ties))


def check_file(path):
    print(f"structure: reading {path}", flush=True)
    try:
        cell = Layout(path)
    except Unreadable as error:
        print(f"FAIL {path}: {error}")
        return False
    if cell.top.bbox().empty():
        print(f"FAIL {cell.name}: the cell is empty, nothing to check")
        return False

    passed = True
    applied = 0
    for rule, check in RULES:
        try:
            verdict, detail = check(cell)
        except Unplaced as error:
            verdict, detail = "FAIL", f"cannot place a shape: {error}"
        if verdict != "N/A":
            applied += 1
        if verdict == "FAIL":
            passed = False
        for line in [detail] if isinstance(detail, str) else detail:
            print(f"{verdict} {cell.name} {rule}: {line}", flush=True)
    if applied == 0:
        print(f"FAIL {cell.name}: no rule applies, nothing to check")
        passed = False
    return passed


def main(paths):
    if not paths:
        print("usage: structure.py CELL.gds ...", file=sys.stderr)
        return 2
    failed = 0
    for path in paths:
        try:
            if not check_file(path):
                failed += 1
        except Exception as error:
            print(f"FAIL {path}: the check stopped ({type(error).__name__}: {error})")
            failed += 1
    print(f"structure: {len(paths) - failed} of {len(paths)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
