# Picture of one cell

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
MARGIN = 0.05
BACKGROUND = "#ffffff"
OVERSAMPLING = 2


def fail(message):
    print(f"render_cell: {message}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if len(arguments) != 2:
        fail("usage: render_cell.py CELL.gds OUTPUT.png")
    source, target = arguments
    if not os.path.isfile(source):
        fail(f"no layout {source}")

    # Read the stream and find what to draw
    print(f"render_cell: loading {source}")
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(source, True)
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{source} holds {len(tops)} top cells, not one")
    top = tops[0]
    bounds = top.dbbox()
    if top.is_empty() or bounds.empty():
        fail(f"cell {top.name} in {source} is empty")

    # Colour the layers as the kit does
    pdk_root = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if pdk_root and os.path.isfile(properties):
        print(f"render_cell: layer properties from {properties}")
        view.load_layer_props(properties)
    else:
        print("render_cell: no sky130A.lyp under $PDK_ROOT, so KLayout's default colours are used")

    # Show every level and leave a margin round the cell
    view.max_hier()
    box = bounds.enlarged(MARGIN * bounds.width(), MARGIN * bounds.width())
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box)

    # Write the picture
    folder = os.path.dirname(target)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(target, WIDTH, height, 0, OVERSAMPLING, 0, db.DBox(), False)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        fail(f"KLayout wrote no {target}")
    print(f"render_cell: wrote {target} ({WIDTH} x {height} px, {os.path.getsize(target)} bytes) of cell {top.name}")


if __name__ == "__main__":
    main(sys.argv[1:])
