"""Draws a GDS to a PNG with KLayout's own view and the kit's layer colours.

    $PYTHON_EXE layout/plot.py build/gds/slicer_core.gds doc/slicer_core_layout.png [width_px]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(51, 0), (63, 0), (189, 0), (32, 0), (40, 0)}  # HeatTrans, TEXT, prBoundary, nBuLay, Substrate


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype == 25:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:4]))
