import argparse
import sys
from pathlib import Path

from mosaic.geometry import new_layout
from mosaic.guardring import RingError, double_ring
from mosaic.mos import MosError, cgpair, inpair, mirror
from mosaic.tgate import tgate

# Sizes near the OTA's and the resonators' switches. The schematics under xschem/ carry the same
# sizes and LVS compares them.


def describe_row(row):
    order = "".join("d" if label is None else label for label in row.order)
    return f"{row.device} W {row.w} L {row.l}, fingers {order}, pitch {row.pitch} um"


def draw_inpair(layout):
    cell, row = inpair(layout, "inpair", "pfet_01v8", w=5.0, l=0.5, fingers=4, ring=True)
    return cell, describe_row(row)


def draw_mirror(layout):
    cell, row = mirror(layout, "mirror", "nfet_01v8", w=4.0, l=2.0, counts=(1, 4, 4), ring=True)
    return cell, describe_row(row)


def draw_cgpair(layout):
    cell, row = cgpair(layout, "cgpair", "nfet_01v8", w=5.0, l=1.0, fingers=4, ring=True)
    return cell, describe_row(row)


def draw_tgate(layout):
    cell, nmos, pmos = tgate(layout, "tgate", wn=8.0, wp=16.0, ln=0.15, lp=0.35)
    return cell, f"{describe_row(nmos)}; {describe_row(pmos)}"


def draw_tgate_cm(layout):
    cell, nmos, pmos = tgate(layout, "tgate_cm", wn=1.1, wp=1.0, ln=0.15, lp=0.35)
    return cell, f"{describe_row(nmos)}; {describe_row(pmos)}"


def draw_guardring(layout):
    return double_ring(layout, "guardring", 10.0, 10.0), "n+ ring in an n-well inside a p+ ring, 10 by 10 um opening"


CELLS = {"inpair": draw_inpair, "mirror": draw_mirror, "cgpair": draw_cgpair, "tgate": draw_tgate,
         "tgate_cm": draw_tgate_cm,
         "guardring": draw_guardring}


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of the MOS primitives and the guard ring.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        if name not in CELLS:
            sys.exit(f"{name}: not a primitive; one of {', '.join(CELLS)}")
        layout = new_layout()
        try:
            cell, description = CELLS[name](layout)
        except (MosError, RingError) as error:
            sys.exit(f"primitives: {name}: {error}")
        cell.write(str(out / f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {description}, {box.width():.2f} by {box.height():.2f} um")


if __name__ == "__main__":
    main()
