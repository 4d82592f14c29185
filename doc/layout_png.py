"""Draw the first integrator's layout as a small PNG for the docs (make layout-png).

    $PYTHON_EXE doc/layout_png.py build/layout/sumtrim_int1.gds doc/sumtrim_int1_layout.png
"""

import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    gds, png = sys.argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    width = 1200
    view.save_image(png, width, int(width * box.height() / box.width()) + 20)
    print(f"layout_png: {png} from {gds}, {box.width():.0f} x {box.height():.0f} um")


if __name__ == "__main__":
    main()
