"""Render the top cell of a GDS into a small PNG, every hierarchy level shown."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE_PX = 1000
MARGIN = 0.02
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def kit_layer_properties():
    pdk_root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(pdk_root, KIT_LAYERS)
    return path if pdk_root and os.path.isfile(path) else None


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"no cell {name} in the GDS")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"{len(tops)} top cells ({names}), choose one with --cell")
    return tops[0]


def image_size(box):
    width, height = box.width(), box.height()
    if width <= 0 or height <= 0:
        raise ValueError("the cell is empty")
    scale = LONG_SIDE_PX / max(width, height)
    return max(1, round(width * scale)), max(1, round(height * scale))


def plot(gds, png, cell_name=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # A file that KLayout can't read raises here, before anything is written.
    index = view.load_layout(gds, True)
    cellview = view.cellview(index)
    cell = top_cell(cellview.layout(), cell_name)
    cellview.cell = cell

    layers = kit_layer_properties()
    if layers:
        view.load_layer_props(layers)
    else:
        print(f"plot_layout: {KIT_LAYERS} not found under PDK_ROOT, "
              "using KLayout's default layer colours", file=sys.stderr)
    view.add_missing_layers()
    view.max_hier()

    box = cell.dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    width, height = image_size(box)
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    return cell.name, width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw, by default the only top cell")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        print(f"plot_layout: no file {args.gds}", file=sys.stderr)
        return 1
    try:
        name, width, height = plot(args.gds, args.png, args.cell)
    except (RuntimeError, ValueError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        print(f"plot_layout: no image written to {args.png}", file=sys.stderr)
        return 1
    print(f"{args.png}: {name}, {width} x {height} px, {os.path.getsize(args.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
