"""Picture of a drawn block for the docs, rendered by KLayout in batch."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def render(gds, png, width):
    if not Path(gds).is_file():
        raise SystemExit(f"layout/png.py: {gds} is missing")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"layout/png.py: {LAYER_PROPERTIES} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # keep the aspect of the drawing, with a small margin
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/png.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
