# ==============================================================================
# plan_view.py    plan view picture of a cell from its GDS
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from lewtau import LewtauError
from lewtau.layout.floorplan import read_top

WIDTH_PX  = 1000
HEIGHT_PX = 800


def render(gds, picture, width=WIDTH_PX, height=HEIGHT_PX):
    """Write a PNG of the one top cell of a GDS file, every level of hierarchy shown."""
    try:
        _, top = read_top(gds)
    except LewtauError as error:
        raise SystemExit(f"plan_view: {error}") from None

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), width, height)
    box = top.dbbox()
    return top.name, box.width(), box.height()


def main(argv):
    parser = argparse.ArgumentParser(description="Write a plan view PNG of a cell from its GDS.")
    parser.add_argument("gds", help="GDS file with one top cell, such as build/gds/bias.gds")
    parser.add_argument("picture", help="PNG to write, such as doc/bias_plan.png")
    parser.add_argument("--width", type=int, default=WIDTH_PX, help="picture width in pixels")
    parser.add_argument("--height", type=int, default=HEIGHT_PX, help="picture height in pixels")
    arguments = parser.parse_args(argv)
    name, width, height = render(arguments.gds, arguments.picture, arguments.width, arguments.height)
    print(f"plan_view: {name} {width:.2f} um by {height:.2f} um written to {arguments.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
