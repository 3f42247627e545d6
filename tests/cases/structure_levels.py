#!/usr/bin/env python3
# Nets of a placed cell against the top level's, on a two-level cell written here

import os
import sys

import klayout.db as db

if len(sys.argv) not in (2, 3):
    print("usage: structure_levels.py OUT.gds [CHECK_FOLDER]", file=sys.stderr)
    sys.exit(2)
here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, sys.argv[2] if len(sys.argv) == 3 else os.path.join(here, "..", "..", "check"))
import structure  # noqa: E402

# Label pairs, CELL:TEXT each, and whether they share a net
PAIRS = (
    ("inner:g", "outer:vss", False),
    ("inner:h", "outer:k", True),
    ("inner:g", "inner:h", False),
)


# A placed cell with one net of its own and one that the top joins, and a
# top level with a net of its own
def write(path):
    layout = db.Layout()
    layout.dbu = 0.001
    li1 = layout.layer(*structure.LAYERS["li1"])
    met1 = layout.layer(*structure.LAYERS["met1"])
    li1_label = layout.layer(*structure.LABELS["li1"])
    met1_label = layout.layer(*structure.LABELS["met1"])
    inner = layout.create_cell("inner")
    outer = layout.create_cell("outer")
    inner.shapes(li1).insert(db.Box(0, 0, 1000, 400))
    inner.shapes(li1_label).insert(db.Text("g", db.Trans(500, 200)))
    inner.shapes(li1).insert(db.Box(0, 2000, 1000, 2400))
    inner.shapes(li1_label).insert(db.Text("h", db.Trans(500, 2200)))
    outer.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    outer.shapes(met1).insert(db.Box(0, 5000, 1000, 5400))
    outer.shapes(met1_label).insert(db.Text("vss", db.Trans(500, 5200)))
    outer.shapes(li1).insert(db.Box(800, 2000, 3000, 2400))
    outer.shapes(li1_label).insert(db.Text("k", db.Trans(2500, 2200)))
    layout.write(path)


def net_at(cell, labels, spec):
    owner, text = spec.split(":")
    found = [label for label in labels if label["cell"] == owner and label["text"] == text]
    if len(found) != 1:
        raise SystemExit(f"FAIL {spec}: {len(found)} labels, where one is expected")
    return cell.net(found[0]["layer"], found[0]["point"])


def main(path):
    write(path)
    cell = structure.Layout(path)
    labels = cell.labels()
    failed = 0
    for first, second, expected in PAIRS:
        nets = [net_at(cell, labels, spec) for spec in (first, second)]
        same = structure.same(*nets)
        verdict = "pass" if same == expected else "FAIL"
        failed += verdict == "FAIL"
        print(f"{verdict} {first} and {second} {'on one net' if same else 'on two nets'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
