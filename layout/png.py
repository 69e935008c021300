"""Render a block's GDS into a small PNG for the reference manual.

usage: png.py CELL.gds OUT.png [width_px]
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: png.py CELL.gds OUT.png [width_px]")
    gds, out = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 800
    if not os.path.isfile(gds):
        sys.exit(f"no layout: {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    # labels clutter a small picture
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(out, width, height)


if __name__ == "__main__":
    main(sys.argv)
