#!/usr/bin/env python3
# Planted structure faults on a copy of a cell's GDS

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "check"))
import structure  # noqa: E402

# The check's layers, and the implant that a planted n-channel gate needs
LAYERS = {**structure.LAYERS, "nsdm": (93, 44)}
RING_LAYERS = ("tap", "licon", "li1", "mcon", "met1")
CASES = ("ring-left", "ring-right", "ring-bottom", "ring-top", "ring-corner", "ring-pieces",
         "gate-outside", "dummy-left", "dummy-right", "mim-unit", "mim-tie", "ring-untied", "empty", "metal-only")


def region(cell, layout, name):
    return db.Region(cell.shapes(layout.layer(*LAYERS[name]))).merged()


# Remove a box from some layers
def cut(cell, layout, names, box):
    for name in names:
        index = layout.layer(*LAYERS[name])
        kept = region(cell, layout, name) - db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


# The first closed tap ring, as its outer box and its hole's box
def ring(cell, layout):
    for tap in region(cell, layout, "tap").each():
        if tap.holes() == 1:
            hole = db.Polygon(list(tap.each_point_hole(0)))
            return tap.bbox(), hole.bbox()
    raise SystemExit("plant: no closed tap ring")


def plant_ring(cell, layout, case):
    outer, hole = ring(cell, layout)
    middle_y = hole.center().y
    sides = {
        "ring-left": [db.Box(outer.left, hole.bottom, hole.left, hole.top)],
        "ring-right": [db.Box(hole.right, hole.bottom, outer.right, hole.top)],
        "ring-bottom": [db.Box(hole.left, outer.bottom, hole.right, hole.bottom)],
        "ring-top": [db.Box(hole.left, hole.top, hole.right, outer.top)],
        "ring-corner": [db.Box(outer.left, outer.bottom, hole.left, hole.bottom)],
        "ring-pieces": [db.Box(outer.left, middle_y - 250, hole.left, middle_y + 250),
                        db.Box(hole.right, middle_y - 250, outer.right, middle_y + 250)],
    }
    for box in sides[case]:
        cut(cell, layout, RING_LAYERS, box)


# Vias over the first closed ring, which lift its metal1 to the lanes above
def plant_untied(cell, layout):
    rings = [tap for tap in region(cell, layout, "tap").each() if tap.holes() == 1]
    if not rings:
        raise SystemExit("plant: no closed tap ring")
    footprint = db.Region(rings[0])
    print(f"plant: vias lifted from the ring at {structure.span(rings[0].bbox())}")
    for name in ("via", "via2"):
        index = layout.layer(*LAYERS[name])
        vias = db.Region(cell.shapes(index))
        cell.shapes(index).clear()
        cell.shapes(index).insert(vias - vias.interacting(footprint))


# A small n-channel gate beside the ring, outside it
def plant_outside(cell, layout):
    outer, hole = ring(cell, layout)
    left = outer.right + 2000
    bottom = hole.center().y
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(db.Box(left, bottom, left + 1500, bottom + 1000))
    cell.shapes(layout.layer(*LAYERS["nsdm"])).insert(db.Box(left - 125, bottom - 125, left + 1625, bottom + 1125))
    cell.shapes(layout.layer(*LAYERS["poly"])).insert(db.Box(left + 500, bottom - 130, left + 1000, bottom + 1130))


# Poly of the end gate of the lowest strip
def plant_dummy(cell, layout, case):
    strips = sorted(region(cell, layout, "diff").each(), key=lambda strip: (strip.bbox().bottom, strip.bbox().left))
    if not strips:
        raise SystemExit("plant: no diffusion strip")
    strip = strips[0].bbox()
    gates = sorted((db.Region(strips[0]) & region(cell, layout, "poly")).each(), key=lambda gate: gate.bbox().left)
    if len(gates) < 2:
        raise SystemExit("plant: the strip holds fewer than two gates")
    gate = (gates[0] if case == "dummy-left" else gates[-1]).bbox()
    cut(cell, layout, ["poly"], db.Box(gate.left, strip.bottom - 100, gate.right, strip.top + 100))


# The second unit of the bottom row, always on the dummy ring
def plant_mim(cell, layout, case):
    units = sorted(region(cell, layout, "capm").each(), key=lambda unit: (unit.bbox().bottom, unit.bbox().left))
    if len(units) < 3:
        raise SystemExit("plant: fewer than three MiM units")
    unit = units[1].bbox()
    if case == "mim-unit":
        cut(cell, layout, ["capm", "via3", "met4"], unit)
    else:
        gap = units[2].bbox().left - unit.right
        cut(cell, layout, ["via3"], db.Box(unit.right, unit.bottom, unit.right + gap // 2, unit.top))


def main(arguments):
    if len(arguments) != 3 or arguments[2] not in CASES:
        print(f"usage: plant_structure.py IN.gds OUT.gds CASE, CASE one of {' '.join(CASES)}", file=sys.stderr)
        return 2
    source, target, case = arguments
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cells()[0]
    cell.flatten(-1, True)
    print(f"plant: {case} in {cell.name}")

    if case == "ring-untied":
        plant_untied(cell, layout)
    elif case.startswith("ring-"):
        plant_ring(cell, layout, case)
    elif case == "gate-outside":
        plant_outside(cell, layout)
    elif case.startswith("dummy-"):
        plant_dummy(cell, layout, case)
    elif case.startswith("mim-"):
        plant_mim(cell, layout, case)
    else:
        keep = {layout.layer(*LAYERS["met1"]), layout.layer(*LAYERS["met2"])} if case == "metal-only" else set()
        for index in layout.layer_indexes():
            if index not in keep:
                cell.shapes(index).clear()
    layout.write(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
