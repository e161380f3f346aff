import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Write a PNG picture of the top cell of a GDS file.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900, help="pixels")
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"picture: {args.gds} not found")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"picture: the kit's layer properties {LAYER_PROPERTIES} are missing")
    layout = kdb.Layout()
    layout.read(str(args.gds))
    box = layout.top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"picture: {args.png}, {args.width} by {height} pixels of {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    main()
