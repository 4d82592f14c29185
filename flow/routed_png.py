"""Picture of the routed calibration logic."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/sg13g2.lyp"
WIDTH = 560


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: routed_png.py GDS PNG")
    gds, png = sys.argv[1:]

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # draw the whole block
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
    print(f"routed_png: {png} from {gds}, {box.width():.0f} x {box.height():.0f} um, {Path(png).stat().st_size} bytes")


if __name__ == "__main__":
    main()
