#!/usr/bin/env python3
# Blocks of guard rings for the ring-ties rule

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "check"))
import structure  # noqa: E402

LAYERS = {**structure.LAYERS, **{name + "_label": entry for name, entry in structure.LABELS.items()}}
CASES = ("untied-first", "tied-first", "both-tied", "both-untied", "ntap-tied", "ntap-on-vss", "well-only",
         "well-beside", "across-well", "no-ring", "no-vdd", "no-vss", "two-vss", "label-off", "one-net")

# Ring sizes and places in the block, nm
SMALL = (0, 0, 4000, 3000)
LARGE = (6000, 0, 13000, 5000)
TAP = 300
VSS_RAIL = (-1500, -3000, 14500, -2000)
VDD_RAIL = (-1500, 7000, 14500, 8000)


def shapes(cell, layout, name):
    return cell.shapes(layout.layer(*LAYERS[name]))


def square(x, y, half):
    return db.Box(x - half, y - half, x + half, y + half)


# One ring cell: tap, li1 and metal1 loops, a contact stack at each side's centre
def ring_cell(layout, name, width, height, kind):
    cell = layout.create_cell(name)
    loop = db.Region(db.Box(0, 0, width, height)) - db.Region(db.Box(TAP, TAP, width - TAP, height - TAP))
    for layer in ("tap", "li1", "met1"):
        shapes(cell, layout, layer).insert(loop)
    middle = TAP // 2
    sides = ((width // 2, middle), (width // 2, height - middle), (middle, height // 2), (width - middle, height // 2))
    for x, y in sides:
        shapes(cell, layout, "licon").insert(square(x, y, 85))
        shapes(cell, layout, "mcon").insert(square(x, y, 85))
    if kind == "n-tap":
        shapes(cell, layout, "nwell").insert(db.Box(-200, -200, width + 200, height + 200))
    shapes(cell, layout, "met1_label").insert(db.Text("body", db.Trans(width // 2, middle)))
    return cell


def box_text(box):
    left, bottom, right, top = box
    return f"({left / 1000:.3f}, {bottom / 1000:.3f}) to ({right / 1000:.3f}, {top / 1000:.3f}) um"


# A via stack from the ring's bottom side down to the metal3 rail, or from its top side up to the metal2 rail
def tie(top, layout, box, rail):
    left, bottom, right, upper = box
    x = (left + right) // 2
    if rail == "vss":
        shapes(top, layout, "via").insert(square(x, bottom + TAP // 2, 75))
        shapes(top, layout, "met2").insert(db.Box(x - 200, VSS_RAIL[1], x + 200, bottom + TAP))
        shapes(top, layout, "via2").insert(square(x, (VSS_RAIL[1] + VSS_RAIL[3]) // 2, 100))
    else:
        shapes(top, layout, "via").insert(square(x, upper - TAP // 2, 75))
        shapes(top, layout, "met2").insert(db.Box(x - 200, upper - TAP, x + 200, VDD_RAIL[1]))


def draw(case):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tie_block")

    # Rings drawn in order: box, kind, supply the tie goes to or None
    rings = {
        "untied-first": [(SMALL, "p-tap", None), (LARGE, "p-tap", "vss")],
        "tied-first": [(SMALL, "p-tap", "vss"), (LARGE, "p-tap", None)],
        "both-tied": [(SMALL, "p-tap", "vss"), (LARGE, "p-tap", "vss")],
        "both-untied": [(SMALL, "p-tap", None), (LARGE, "p-tap", None)],
        "ntap-tied": [(SMALL, "p-tap", "vss"), (LARGE, "n-tap", "vdd")],
        "ntap-on-vss": [(SMALL, "p-tap", "vss"), (LARGE, "n-tap", "vss")],
        "well-only": [(SMALL, "n-tap", "vdd"), (LARGE, "n-tap", None)],
        "well-beside": [(SMALL, "p-tap", "vss"), (LARGE, "p-tap", "vss")],
        "across-well": [(SMALL, "p-tap", "vss"), (LARGE, "p-tap", "vss")],
        "no-ring": [],
    }.get(case, [(SMALL, "p-tap", "vss"), (LARGE, "n-tap", "vdd")])
    for number, (box, kind, supply) in enumerate(rings):
        left, bottom, right, upper = box
        cell = ring_cell(layout, f"ring{number + 1}", right - left, upper - bottom, kind)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(left, bottom)))
        if supply:
            tie(top, layout, box, supply)
        print(f"plant: {kind} ring at {box_text(box)} {'tied to ' + supply if supply else 'untied'}")
    if case == "no-ring":
        plain = layout.create_cell("plain")
        shapes(plain, layout, "met1").insert(db.Box(0, 0, 4000, 3000))
        top.insert(db.CellInstArray(plain.cell_index(), db.Trans()))

    # A well shared by both rings, or one that meets the large ring's right side or reaches 5 nm over it
    if case == "well-only":
        shapes(top, layout, "nwell").insert(db.Box(-200, -200, 13200, 5200))
    if case in ("well-beside", "across-well"):
        edge = LARGE[2] - (5 if case == "across-well" else 0)
        shapes(top, layout, "nwell").insert(db.Box(edge, -200, edge + 3000, 5200))

    # Rails and their labels
    shapes(top, layout, "met3").insert(db.Box(*VSS_RAIL))
    shapes(top, layout, "met2").insert(db.Box(*VDD_RAIL))
    if case != "no-vss":
        place = (-20000, -2500) if case == "label-off" else (-1000, -2500)
        shapes(top, layout, "met3_label").insert(db.Text("vss", db.Trans(*place)))
    if case == "two-vss":
        shapes(top, layout, "met3_label").insert(db.Text("vss", db.Trans(14000, -2500)))
    if case != "no-vdd":
        shapes(top, layout, "met2_label").insert(db.Text("vdd", db.Trans(-1000, 7500)))
    if case == "one-net":
        shapes(top, layout, "met2").insert(db.Box(-1500, -3000, -1100, 8000))
        shapes(top, layout, "via2").insert(square(-1300, -2500, 100))
    return layout


def main(arguments):
    if len(arguments) != 2 or arguments[1] not in CASES:
        print(f"usage: ring_ties.py OUT.gds CASE, CASE one of {' '.join(CASES)}", file=sys.stderr)
        return 2
    target, case = arguments
    print(f"plant: {case} in tie_block")
    draw(case).write(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
