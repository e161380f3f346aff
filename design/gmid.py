import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from design.corners import CornerError, corners, tables

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "design" / "gmid.spice"
TABLES = ROOT / "design" / "gmid"
COLUMNS = ("id", "gm", "gds", "cgg", "cdb", "vdsat")


def sweeps():
    """Process and temperature of every MOS table, one table for each pair that a corner uses."""
    found = corners("all")
    return {name: (found[name].process, found[name].temp) for name in dict.fromkeys(tables(found).values())}


def run_corner(name, process, temp, work):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    (folder / "corner.spice").write_text(f".lib {library} {process}\n.temp {temp}\n")
    (folder / "gmid.spice").write_text(DECK.read_text())
    result = subprocess.run(["ngspice", "-b", "gmid.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RuntimeError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    return folder


def read_folder(folder):
    noise = {}
    for line in (folder / "noise.txt").read_text().splitlines():
        word, device, l, vds, vgs, low, high = line.split()
        if word != "noise":
            raise ValueError(f"{folder}: unexpected line {line!r}")
        noise[(device, l, f"{float(vds):g}", f"{float(vgs):.2f}")] = (float(low) ** 2, float(high) ** 2)
    rows = []
    for path in sorted(folder.glob("dc_*.txt")):
        _, device, l, vds, vsb = path.stem.split("_")
        lines = path.read_text().splitlines()[1:]
        if len(lines) != 31:
            raise ValueError(f"{path}: {len(lines)} points, expected 31")
        for line in lines:
            values = [float(v) for v in line.split()]
            vgs = f"{values[0]:.2f}"
            sid = noise.get((device, l, f"{float(vds):g}", vgs)) if float(vsb) == 0 else (math.nan, math.nan)
            if sid is None:
                raise ValueError(f"{folder}: no noise run for {device} {l} {vds} {vgs}")
            rows.append((device, float(l), float(vds), float(vsb), float(vgs), *values[1:], *sid))
    return rows


def write_table(name, process, temp, rows):
    lines = [f"# written by design/gmid.py from design/gmid.spice; do not edit",
             f"# {process} models at {temp} C, one device of W = 5 um, magnitudes for the PMOS",
             f"# sid and sid_thermal: drain current noise density at 80 kHz and at 80 MHz (A^2/Hz), at vsb = 0 only",
             "device l vds vsb vgs " + " ".join(COLUMNS) + " sid sid_thermal"]
    for row in sorted(rows):
        device, l, vds, vsb, vgs = row[:5]
        numbers = " ".join("nan" if math.isnan(v) else f"{v:.4g}" for v in row[5:])
        lines.append(f"{device} {l:g} {vds:g} {vsb:g} {vgs:.2f} {numbers}")
    (TABLES / f"{name}.txt").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Sweep the kit's MOS models into gm/Id tables, one per corner.")
    parser.add_argument("--work", default="build/gmid")
    parser.add_argument("corners", nargs="*")
    args = parser.parse_args()
    try:
        pairs = sweeps()
    except CornerError as error:
        sys.exit(f"gmid: {error}")
    names = args.corners or list(pairs)
    for name in names:
        if name not in pairs:
            sys.exit(f"gmid: no table {name}; one of {', '.join(pairs)}")
    work = Path(args.work)
    TABLES.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", 3))) as pool:
        folders = list(pool.map(lambda name: run_corner(name, *pairs[name], work), names))
    for name, folder in zip(names, folders):
        write_table(name, *pairs[name], read_folder(folder))
        print(f"gmid: {name} written to {TABLES / (name + '.txt')}")


if __name__ == "__main__":
    main()
