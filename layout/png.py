"""usage: png.py GDS OUT.png

Draws a GDS's top cell with the kit's KLayout layer colours (a generated plot)."""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    gds, out = argv[1:]
    if not os.path.exists(gds):
        raise SystemExit(f"png: {gds} is missing; run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1000
    height = max(160, min(1000, round(width * box.height() / box.width())))
    view.save_image(out, width, height)
    print(f"png: {out} from {gds}")


if __name__ == "__main__":
    main(sys.argv)
