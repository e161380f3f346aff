import argparse
import math
import os
import re
import sys
from pathlib import Path

from mosaic.plan import PLAN, PlanError, read_plan

RESONATORS = {1: "capmat_res1", 2: "capmat_res2"}
SUMMER = "capmat_ff"
COMMON_MODE = "capmat_cm"
HALVES = ("p", "n")
TARGET = 2 - math.sqrt(2)
PRINTED = re.compile(r"\s*((?:res\d+|ff|cm)_[a-z0-9]+_f)\s*=\s*(\S*)")


def fail(message):
    sys.exit(f"caps_post: {message}")


def printed_values(log):
    if not log.is_file():
        fail(f"{log}: no log of the caps deck")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            values[match[1]] = match[2]
    return values


def capacitance(values, name, log):
    if name not in values:
        fail(f"{log}: no line '{name} = number'")
    try:
        farads = float(values[name])
    except ValueError:
        fail(f"{log}: {name} = {values[name]!r} is not a number")
    if not math.isfinite(farads) or farads <= 0:
        fail(f"{log}: {name} = {values[name]} is not a positive capacitance")
    return farads


def drawn_units(plan, cell, capacitor, path):
    units = plan.get(cell, {}).get(capacitor)
    if units is None:
        fail(f"{path}: the plan has no {capacitor} for {cell}")
    return units


def ratio_error_pct(crf, ch1, cs2_units, ch2_units):
    return 100 * ((crf / ch1) / (TARGET / (cs2_units / ch2_units)) - 1)


def count_error_pct(numerator, denominator, numerator_units, denominator_units):
    return 100 * ((numerator / denominator) / (numerator_units / denominator_units) - 1)


def main():
    parser = argparse.ArgumentParser(description="Ratio errors of the resonator, summer and common-mode capacitors from the log of benches/caps.spice.")
    parser.add_argument("--log", help="the deck's log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--plan", default=os.environ.get("CAPS_PLAN", str(PLAN)), help="capacitor plan (default: $CAPS_PLAN or the project's)")
    args = parser.parse_args()
    if args.log:
        log = Path(args.log)
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        fail("give --log, or run under signoff, which sets SIGNOFF_DIR")
    try:
        plan = read_plan(args.plan)
    except PlanError as error:
        fail(str(error))
    values = printed_values(log)
    figures = {}
    for number, cell in RESONATORS.items():
        cs2 = drawn_units(plan, cell, "cs2", args.plan)
        ch2 = drawn_units(plan, cell, "ch2", args.plan)
        errors = []
        for half in HALVES:
            crf = capacitance(values, f"res{number}_crf{half}_f", log)
            ch1 = capacitance(values, f"res{number}_ch1{half}_f", log)
            errors.append(ratio_error_pct(crf, ch1, cs2, ch2))
        figures[f"ratio{number}_err_pct"] = max(errors, key=abs)
    for figure, cell, prefix, upper, lower in (("ratio_ff_err_pct", SUMMER, "ff", "cr2", "cff"),
                                               ("ratio_cm_err_pct", COMMON_MODE, "cm", "cc", "cs")):
        upper_units = drawn_units(plan, cell, upper, args.plan)
        lower_units = drawn_units(plan, cell, lower, args.plan)
        errors = []
        for half in HALVES:
            measured_upper = capacitance(values, f"{prefix}_{upper}{half}_f", log)
            measured_lower = capacitance(values, f"{prefix}_{lower}{half}_f", log)
            errors.append(count_error_pct(measured_upper, measured_lower, upper_units, lower_units))
        figures[figure] = max(errors, key=abs)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
