import argparse
import math
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from design.spec import load

ROOT = Path(__file__).resolve().parents[1]
FILES = {"spec": "signoff/readout.limits.toml", "crossings": "signoff/crossings.toml"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("low", "high")                 # res and cap of the sky130 kit
NAME = re.compile(r"^[A-Za-z0-9_]+$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float                          # C
    res: str | None = None
    cap: str | None = None


KEYS = tuple(field.name for field in fields(Corner))
REQUIRED = ("name", "process", "vdd", "temp")


def number(path, name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{path}: corner {name}: {key} must be a finite number, got {value!r}")
    return value


def read_corner(path, table):
    if not isinstance(table, dict):
        raise CornerError(f"{path}: a [[corner]] entry is not a table")
    name = table.get("name")
    if not isinstance(name, str) or not NAME.match(name):
        raise CornerError(f"{path}: a corner's name must be a word, got {name!r}")
    extra = sorted(set(table) - set(KEYS))
    if extra:
        raise CornerError(f"{path}: corner {name}: unknown key {extra[0]}")
    for key in REQUIRED:
        if key not in table:
            raise CornerError(f"{path}: corner {name}: {key} is missing")
    if table["process"] not in PROCESSES:
        raise CornerError(f"{path}: corner {name}: process must be one of {', '.join(PROCESSES)}, "
                          f"got {table['process']!r}")
    if number(path, name, "vdd", table["vdd"]) <= 0:
        raise CornerError(f"{path}: corner {name}: vdd must be above zero, got {table['vdd']}")
    number(path, name, "temp", table["temp"])
    for key in ("res", "cap"):
        if key in table and table[key] not in LEVELS:
            raise CornerError(f"{path}: corner {name}: {key} must be low or high, got {table[key]!r}")
    return Corner(name, table["process"], table["vdd"], table["temp"], table.get("res"), table.get("cap"))


def read_file(path):
    data = load(path, CornerError)
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{path}: holds no [[corner]] table")
    found = {}
    for table in tables:
        corner = read_corner(path, table)
        if corner.name in found:
            raise CornerError(f"{path}: corner {corner.name} is given twice")
        found[corner.name] = corner
    return found


def corners(which="spec", root=None):
    """Corners by name, in the order of their files.

    which is spec, crossings or all, the spec corners first and then the crossings that they leave out.
    """
    root = Path(root) if root is not None else ROOT
    if which not in ("spec", "crossings", "all"):
        raise CornerError(f"unknown set of corners {which!r}; one of spec, crossings, all")
    if which != "all":
        return read_file(root / FILES[which])
    found = read_file(root / FILES["spec"])
    for name, corner in read_file(root / FILES["crossings"]).items():
        if name not in found:
            found[name] = corner
        elif found[name] != corner:
            raise CornerError(f"corner {name} differs between {FILES['spec']} and {FILES['crossings']}: "
                              f"{found[name]} against {corner}")
    return found


def tables(found=None):
    """Name of the gm/Id table of every corner, which is the first corner of its process and temperature."""
    found = corners("all") if found is None else found
    first = {}
    return {name: first.setdefault((corner.process, corner.temp), name) for name, corner in found.items()}


def main():
    parser = argparse.ArgumentParser(description="Print the corners of the specification or of the crossings.")
    parser.add_argument("which", nargs="?", default="spec", choices=("spec", "crossings", "all"))
    parser.add_argument("--names", action="store_true", help="names only, one a line")
    args = parser.parse_args()
    try:
        found = corners(args.which)
    except CornerError as error:
        sys.exit(f"corners: {error}")
    for corner in found.values():
        if args.names:
            print(corner.name)
        else:
            print(f"{corner.name} {corner.process} {corner.vdd:g} V {corner.temp:g} C "
                  f"res {corner.res or '-'} cap {corner.cap or '-'}")


if __name__ == "__main__":
    main()
