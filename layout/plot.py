# Picture of the core layout for the documents, from build/layout/core.gds

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers worth seeing; the rest (implants, markers, text) only clutter a small picture
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (33, 0),
         (128, 0), (8, 25), (10, 25), (30, 25), (50, 25), (126, 25)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/layout/core.gds"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc/core_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--box", help="x1,y1,x2,y2 in um, to draw one part only")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(LAYERS))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    if arguments.box:
        box = db.DBox(*(float(value) for value in arguments.box.split(",")))
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = round(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)
    print(f"{arguments.png}: {arguments.width} x {height} pixels")


if __name__ == "__main__":
    main()
