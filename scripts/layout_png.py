# layout_png.py: a PNG of a drawn block from its GDS, with the kit's layer colours.
#
#   $PYTHON_EXE scripts/layout_png.py GDS TOPCELL OUT.png [WIDTH_PX]
#
# Reads GDS with the klayout module, loads the kit's layer properties
# ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp), fits the top cell and writes OUT.png
# (WIDTH_PX wide, 900 by default, height by the cell's aspect). Fails (exit 1) on a missing file,
# $PDK_ROOT not set, a top cell that the GDS does not hold or an empty cell.
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: layout_png.py GDS TOPCELL OUT.png [WIDTH_PX]")
    gds, top, out = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 900
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no GDS {gds}")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("layout_png: $PDK_ROOT is not set: it names the folder that holds the kit (ihp-sg13g2)")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"layout_png: no layer properties {lyp}")
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"layout_png: {gds} holds no cell {top}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"layout_png: cell {top} is empty")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    cv = view.active_cellview()
    cv.cell = cell
    m = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(m, m))
    height = max(100, int(width * (box.height() + 2 * m) / (box.width() + 2 * m)))
    view.save_image(out, width, height)
    print(f"layout_png: {out} ({width} x {height} px) of {top}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv)
