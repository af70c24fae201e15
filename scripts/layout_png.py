# ---------------------------------------------------------------------------
# layout_png.py    picture of a GDS layout for the documents
# ---------------------------------------------------------------------------
"""usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds PICTURE.png [WIDTH]"""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 1600
    if not os.path.isfile(gds):
        print(f"layout_png.py: no layout {gds}", file=sys.stderr)
        return 1
    pdk = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
