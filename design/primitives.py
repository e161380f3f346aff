import argparse
import sys
from pathlib import Path

from mosaic.geometry import new_layout
from mosaic.mos import MosError, inpair, mirror

# Sizes near the OTA's. The schematics under xschem/ carry the same sizes and LVS compares them.
CELLS = {
    "inpair": lambda layout: inpair(layout, "inpair", "pfet_01v8", w=5.0, l=0.5, fingers=4),
    "mirror": lambda layout: mirror(layout, "mirror", "nfet_01v8", w=4.0, l=2.0, counts=(1, 4, 4)),
}


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of the MOS primitives.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        if name not in CELLS:
            sys.exit(f"{name}: not a MOS primitive; one of {', '.join(CELLS)}")
        layout = new_layout()
        try:
            cell, row = CELLS[name](layout)
        except MosError as error:
            sys.exit(f"primitives: {name}: {error}")
        cell.write(str(out / f"{name}.gds"))
        box = cell.dbbox()
        order = "".join("d" if label is None else label for label in row.order)
        print(f"{name}: {row.device} W {row.w} L {row.l}, fingers {order}, pitch {row.pitch} um, "
              f"{box.width():.2f} by {box.height():.2f} um")


if __name__ == "__main__":
    main()
