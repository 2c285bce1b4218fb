import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
# The decap sits under the five smaller cells
ROWS = (("cascode", "capbank", "bias", "follower", "tank"), ("decap",))
GAP_UM = 10.0


def leaf_cells(folder):
    """The six drawn leaf cells in one layout, each as drawn, in rows from the top."""
    layout = db.Layout()
    top = layout.create_cell("leaf_cells")
    y = 0.0
    for row in ROWS:
        x = 0.0
        height = 0.0
        for name in row:
            path = folder / f"{name}.gds"
            if not path.is_file():
                raise SystemExit(f"{path} is missing; run make layout")
            part = db.Layout()
            part.read(str(path))
            cell = layout.create_cell(name)
            cell.copy_tree(part.cell(name))
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.top)))
            x += box.width() + GAP_UM
            height = max(height, box.height())
        y -= height + GAP_UM
    return layout


def render(path, out, width):
    """One GDS file's top cell, drawn in the kit's layer colours on white."""
    layout = db.Layout()
    layout.read(str(path))
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = layout.top_cell().dbbox().enlarged(db.DVector(5.0, 5.0))
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(out), width, height)
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glass_ear.layout_plot")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--macro", action="store_true", help="the macro as drawn, in place of the six leaf cells")
    parser.add_argument("--out")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)

    if args.macro:
        path = Path(args.gds) / "glass_ear.gds"
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make layout")
        render(path, args.out or ROOT / "doc" / "plots" / "glass_ear.png", args.width)
        return
    layout = leaf_cells(Path(args.gds))
    merged = Path(args.gds) / "leaf_cells.gds"
    layout.write(str(merged))
    render(merged, args.out or ROOT / "doc" / "plots" / "leaf_cells.png", args.width)


if __name__ == "__main__":
    main()
