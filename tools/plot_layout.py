# ----------------------------------------------------------------------
# plot_layout.py
# Datasheet picture of a drawn core
# ----------------------------------------------------------------------
"""Draws doc/CELL_layout.png from build/gds/CELL.gds (make layout first).
Run with klayout -zz -rd cell=CELL -r, KLAYOUT_PATH pointing at the kit's
klayout folder for its layer colours. CELL defaults to radiometer_core."""

import os
import sys

import pya

# klayout -rd sets cell as a global of the script
CELL = globals().get("cell", "radiometer_core")
GDS = f"build/gds/{CELL}.gds"
OUTPUT = f"doc/{CELL}_layout.png"
PROPERTIES = "tech/sg13g2.lyp"
WIDTH_PX = 900

# Boundary, text and thick-oxide layers only cloud a picture of this size
HIDDEN = {(189, 4), (63, 0), (8, 25), (10, 25), (30, 25), (67, 25), (126, 25), (44, 0)}


def main():
    if not os.path.isfile(GDS):
        print(f"error: no layout at {GDS}", file=sys.stderr)
        return 1
    kit = os.environ.get("KLAYOUT_PATH", "").split(":")[0]
    properties = os.path.join(kit, PROPERTIES)
    if not os.path.isfile(properties):
        print(f"error: no layer properties at {properties}", file=sys.stderr)
        return 1

    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height_px = round(WIDTH_PX * box.height() / box.width())
    view.save_image(OUTPUT, WIDTH_PX, height_px)
    print(f"{OUTPUT}: {os.path.getsize(OUTPUT) // 1024} KB")
    return 0


sys.exit(main())
