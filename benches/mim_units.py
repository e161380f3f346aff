import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from design.spec import LIMITS, SpecError, limit
from mosaic.plan import PlanError, read_plan

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mim_units.spice"
MODELS = {
    "combined": "libs.tech/combined/sky130.lib.spice",      # the models that signoff simulates
    "ngspice": "libs.tech/ngspice/sky130.lib.spice",
}
SECTION = "tt_mm"
SINGLES = tuple(f"unit{k}" for k in range(1, 9))
NAMES = SINGLES + ("four", "m4")
RESONATORS = {"notch1_mc": "capmat_res1", "notch2_mc": "capmat_res2"}
CAPACITORS = ("cs2", "ch2", "crf", "ch1")
FS = 640e3
PRINTED = re.compile(r"^\s*(\w+)_ff\s*=\s*(\S*)\s*$")
FAILED = re.compile(r"^\s*(error|fatal)\b", re.I | re.M)


class MimError(RuntimeError):
    pass


# LOG

def read_log(text, where="log"):
    """Capacitance of every instance of the deck (fF), each printed once as a positive number."""
    if FAILED.search(text):
        raise MimError(f"{where}: ngspice reported an error")
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        name, value = match.groups()
        if name in found:
            raise MimError(f"{where}: {name}_ff is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MimError(f"{where}: {name}_ff = {value!r} is not a number")
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise MimError(f"{where}: {name}_ff = {value} is not a positive capacitance")
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise MimError(f"{where}: no {', '.join(name + '_ff' for name in missing)}")
    return found


# FIGURES

def relative_sigma(values):
    if len(values) < 2:
        raise MimError(f"a sigma needs two samples at least, got {len(values)}")
    sigma = statistics.stdev(values) / statistics.fmean(values)
    if sigma == 0:
        raise MimError("the samples do not spread, so the models drew no mismatch")
    return sigma


def notch(a):
    return FS * math.acos(1 - a / 2) / (2 * math.pi)


def halves(plan):
    """Units of cs2, ch2, crf and ch1 in one half of each resonator, by the row that holds its notch."""
    found = {}
    for row, cell in RESONATORS.items():
        missing = [name for name in CAPACITORS if name not in plan.get(cell, {})]
        if missing:
            raise MimError(f"the capacitor plan gives no {cell} {missing[0]}")
        found[row] = tuple(plan[cell][name] for name in CAPACITORS)
    return found


def planned_a(units):
    cs2, ch2, crf, ch1 = units
    return (cs2 / ch2) * (crf / ch1)


def notch_slope(a):
    """Hz of notch per unit of a, the derivative of fs acos(1 - a/2) / (2 pi)."""
    return FS / (2 * math.pi) * 0.5 / math.sqrt(1 - (1 - a / 2) ** 2)


def notch_sigma(unit_sigma, units):
    """Notch sigma of one half (Hz) for capacitors of separate units, by hand."""
    a = planned_a(units)
    return notch_slope(a) * a * unit_sigma * math.sqrt(sum(1 / count for count in units))


def summarise(samples, plan):
    unit = relative_sigma([sample[name] for sample in samples for name in SINGLES])
    return {
        "samples": len(samples),
        "unit_ff": statistics.fmean(sample[name] for sample in samples for name in SINGLES),
        "unit_pct": 100 * unit,
        "four_pct": 100 * relative_sigma([sample["four"] for sample in samples]),
        "m4_pct": 100 * relative_sigma([sample["m4"] for sample in samples]),
        "notches": {row: (units, notch(planned_a(units)), 3 * notch_sigma(unit, units))
                    for row, units in plan.items()},
    }


# LIMITS

def windows(path=LIMITS):
    """Bounds of the notch rows that hold the spread over mismatch."""
    found = {}
    for name in RESONATORS:
        try:
            bounds = (limit(name, "min", path), limit(name, "max", path))
        except SpecError as error:
            raise MimError(str(error)) from None
        if bounds[0] >= bounds[1]:
            raise MimError(f"{path}: row {name} needs a min below its max, got {bounds}")
        found[name] = bounds
    return found


def outside(figures, bounds):
    """Rows whose bounds their resonator's notch plus and minus three sigma leaves."""
    failed = []
    for row, (least, most) in bounds.items():
        _, centre, spread = figures["notches"][row]
        if centre - spread < least or centre + spread > most:
            failed.append(row)
    return failed


# RUNS

def run_sample(models, seed, work):
    folder = work / models / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    title, body = DECK.read_text().split("\n", 1)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / MODELS[models]
    (folder / "run.sp").write_text(f"{title}\n.lib {library} {SECTION}\n.option seed={seed}\n{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise MimError(f"{folder / 'run.log'}: ngspice exited with {result.returncode}")
    return read_log(log, folder / "run.log")


def report(models, figures, bounds):
    failed = outside(figures, bounds)
    lines = [
        f"{models} models, {figures['samples']} samples (seeds 1 to {figures['samples']})",
        f"  one unit          {figures['unit_ff']:.3f} fF, sigma {figures['unit_pct']:.4f}%",
        f"  four separate     sigma {figures['four_pct']:.4f}%",
        f"  one m=4 instance  sigma {figures['m4_pct']:.4f}%, {figures['m4_pct'] / figures['four_pct']:.2f} times "
        f"four separate",
    ]
    for row, (least, most) in bounds.items():
        units, centre, spread = figures["notches"][row]
        lines.append(f"  {row:10s} one half of {', '.join(map(str, units))} units, {centre:.1f} Hz, 3-sigma "
                     f"{spread:.1f} Hz by hand, {centre - spread:.0f} to {centre + spread:.0f} Hz, "
                     f"{'outside' if row in failed else 'inside'} {least:g} to {most:g} Hz")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Monte Carlo of single MIM units with each of the kit's model sets.")
    parser.add_argument("--samples", type=int, default=100, help="seeds 1 to N")
    parser.add_argument("--models", nargs="+", choices=list(MODELS), default=list(MODELS))
    parser.add_argument("--work", default="build/mim_units")
    args = parser.parse_args()
    if args.samples < 2:
        sys.exit("mim_units: --samples must be 2 or more")
    if "PDK_ROOT" not in os.environ:
        sys.exit("mim_units: PDK_ROOT is not set")
    work = Path(args.work).resolve()
    jobs = int(os.environ.get("JOBS", 3))
    try:
        bounds = windows()
        plan = halves(read_plan())
        results = {}
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for models in args.models:
                seeds = range(1, args.samples + 1)
                results[models] = summarise(list(pool.map(lambda seed: run_sample(models, seed, work), seeds)), plan)
    except (MimError, PlanError) as error:
        sys.exit(f"mim_units: {error}")
    print("\n".join(report(models, figures, bounds) for models, figures in results.items()))
    if any(outside(figures, bounds) for figures in results.values()):
        sys.exit("mim_units: the notch spread leaves a row's bounds")


if __name__ == "__main__":
    main()
