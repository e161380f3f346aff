import argparse
import sys
from pathlib import Path

from mosaic.capmat import UNIT, CapmatError, capmat
from mosaic.geometry import new_layout
from mosaic.plan import PLAN, SCHEMATICS, PlanError, check_rows, read_plan_and_sides


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of every capacitor matrix in the plan.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--plan", default=PLAN)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    try:
        plan, sides = read_plan_and_sides(args.plan)
    except PlanError as error:
        sys.exit(f"capmats: {error}")
    cells = args.cells or [cell for cell in plan if cell.startswith("capmat_")]
    if not cells:
        sys.exit("capmats: the plan names no matrix cell (capmat_...), so there is nothing to draw")
    for name in cells:
        if name not in plan:
            sys.exit(f"{name}: not in the capacitor plan")
        # A cell without a schematic is not in the library, so no schematic needs its rows.
        if (SCHEMATICS / f"{name}.sch").is_file():
            try:
                check_rows(args.plan, plan, sides, name)
            except PlanError as error:
                sys.exit(f"capmats: {error}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in cells:
        layout = new_layout()
        try:
            cell, placement = capmat(layout, name, plan[name], unit=sides.get(name, UNIT))
        except CapmatError as error:
            sys.exit(f"capmats: {name}: {error}")
        cell.write(str(out / f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {placement.rows} by {placement.columns} active units of {sides.get(name, UNIT):g} um, "
              f"{box.width():.2f} by {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
