"""Picture of a drawn cell for the datasheet: python scripts/layout_png.py GDS PNG [CELL]

Needs the klayout Python module (KLayout's own Python, $PYTHON_EXE here) and the
kit's layer properties under $PDK_ROOT.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top: diffusion, poly, metals, MIM and top metals
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (31, 0)}


def main(gds, png, cell=None, width=640):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no cell {cell}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(props)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(width * box.height() / box.width()) if box.width() > 0 else width
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.splitlines()[0])
    main(*sys.argv[1:])
