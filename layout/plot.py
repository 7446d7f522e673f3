"""Render a GDS cell to a PNG with the kit's layer colours (KLayout's Python module)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawing layers shown; implants, markers and text would hide the devices.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (66, 44), (67, 44),
         (68, 44), (69, 44), (70, 44)}


def render(gds, cell, png, width=1600):
    if not Path(gds).is_file():
        raise SystemExit(f"plot: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"plot: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: plot.py LAYOUT.gds CELL OUT.png [WIDTH]")
    render(*sys.argv[1:4], *[int(width) for width in sys.argv[4:]])
