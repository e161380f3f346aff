import argparse
import sys
from pathlib import Path

from mosaic.geometry import new_layout
from mosaic.inputs import keyed_rows, require_keys
from mosaic.logic import NMOS, PMOS, check_drive, inverter, nand2, nor2
from mosaic.mos import MosError, check_dimension, check_read

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "logic_sizes.txt"

# Library cells and the gate that draws each. The schematics under xschem/ read the same sizes file.
CELLS = {"inv1": inverter, "inv4": inverter, "nand2": nand2, "nor2": nor2}
KEYS = ("drive", "wn", "wp", "l")
DIMENSIONS = {"wn": ((NMOS, "W"),), "wp": ((PMOS, "W"),), "l": ((NMOS, "L"), (PMOS, "L"))}


class SizeError(ValueError):
    pass


def read_sizes(path=SIZES):
    """{cell: {key: value}} for every cell of the library, drive as a whole number and the rest in um."""
    sizes = {}
    for number, cell, key, value in keyed_rows(path, CELLS, KEYS, "a logic cell", SizeError):
        entry = sizes.setdefault(cell, {})
        try:
            entry[key] = int(value) if key == "drive" else float(value)
        except ValueError:
            kind = "a whole number" if key == "drive" else "a number"
            raise SizeError(f"{path}:{number}: {cell} {key} is not {kind}: {value!r}") from None
        where, subject = f"{path}:{number}", f"{cell} {key}"
        if key == "drive":
            check_read(where, subject, SizeError, check_drive, entry[key])
        for device, label in DIMENSIONS.get(key, ()):
            check_read(where, subject, SizeError, check_dimension, device, label, entry[key])
    require_keys(path, sizes, CELLS, KEYS, SizeError)
    return sizes


def draw(layout, cell, entry):
    drawn, nmos, pmos = CELLS[cell](layout, cell, **entry)
    return drawn, f"drive {entry['drive']}, {nmos.device} W {nmos.w} and {pmos.device} W {pmos.w}, L {nmos.l}"


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of the logic gates from their sizes.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        sizes = read_sizes(args.sizes)
    except SizeError as error:
        sys.exit(f"logic: {error}")
    for name in args.cells or CELLS:
        if name not in CELLS:
            sys.exit(f"{name}: not a logic cell; one of {', '.join(CELLS)}")
        layout = new_layout()
        try:
            cell, description = draw(layout, name, sizes[name])
        except MosError as error:
            sys.exit(f"logic: {name}: {error}")
        cell.write(str(out / f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {description}, {box.width():.2f} by {box.height():.2f} um")


if __name__ == "__main__":
    main()
