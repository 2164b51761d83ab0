#!/usr/bin/env python3
"""Renders build/layout/CELL.gds to a PNG with KLayout's layer colours.

Run with the Python that has the klayout module: $PYTHON_EXE layout/render.py CELL OUT.png [WIDTH]
"""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers worth seeing at this scale, lowest first
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20), (72, 20)]


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: render.py CELL OUT.png [WIDTH]")
    gds = ROOT / "build/layout" / f"{sys.argv[1]}.gds"
    out = pathlib.Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"{gds} is missing: run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    view.load_layer_props(str(LYP))
    shown = set(SHOWN)
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 2400
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(str(out), width, height)
    print("wrote", out)


if __name__ == "__main__":
    main()
