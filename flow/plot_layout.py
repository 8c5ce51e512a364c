"""Routed controller layout drawn from the flow's final GDS

Generates doc/plots/layout.png with the klayout module ($PYTHON_EXE).
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = Path("orfs/results/asap7/deskew_ctrl/base/6_final.gds")

# Routing layers, bottom up: GDS layer, datatype, colour and dither pattern
LAYERS = [("M1", 19, 0, 0xc8c8c8, 0), ("M2", 20, 0, 0x3060d0, 0), ("M3", 30, 0, 0x20a040, 0),
          ("M4", 40, 0, 0xe08020, 0), ("M5", 50, 0, 0xd02030, 0), ("M6", 60, 0, 0x8040c0, 0)]
WIDTH = 800


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "flow" / "run",
                        help="folder that run_flow.py worked in")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "layout.png")
    args = parser.parse_args()

    gds = args.build / GDS
    if not gds.is_file():
        print(f"error: no final GDS at {gds}; run the flow first")
        return 1
    print(f"drawing {gds}")

    # Load the layout and show the metal layers only, since the cells' own layers hide the wires
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = 0xff000000 | colour
        node.frame_color = 0xff000000 | colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # Fit the die and write the picture
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.output), WIDTH, height, 0, 1, 0, db.DBox(), False)
    size = args.output.stat().st_size
    print(f"wrote {args.output}, {WIDTH} x {height} pixels, {size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
