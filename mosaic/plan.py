import re
from pathlib import Path

from mosaic.inputs import triples

PLAN = Path(__file__).resolve().parent.parent / "loop" / "capplan.txt"
SCHEMATICS = Path(__file__).resolve().parent.parent / "xschem"
NAME = re.compile(r"[a-z][a-z0-9_]*")
COUNT = re.compile(r"[0-9]+")
SIDE = re.compile(r"[0-9]+(\.[0-9]+)?")
UNIT_ROW = "unit"                        # 'cell unit SIDE' gives the unit side of a cell in um


class PlanError(ValueError):
    pass


def read_plan(path=PLAN):
    """Unit counts of every capacitor, as {cell: {capacitor: units}} in file order."""
    return read_plan_and_sides(path)[0]


def read_sides(path=PLAN):
    """Unit side in um of every cell that has a unit row, as {cell: side}."""
    return read_plan_and_sides(path)[1]


def read_plan_and_sides(path=PLAN):
    plan, sides = {}, {}
    for number, line, (cell, name, value) in triples(path, "capacitor plan", "'cell capacitor units' or 'cell unit SIDE'",
                                                     PlanError):
        if not NAME.fullmatch(cell) or not NAME.fullmatch(name):
            raise PlanError(f"{path}:{number}: bad cell or capacitor name in {line!r}")
        if name == UNIT_ROW:
            if not SIDE.fullmatch(value) or float(value) <= 0:
                raise PlanError(f"{path}:{number}: the unit side must be a positive number of um, got {value!r}")
            if cell in sides:
                raise PlanError(f"{path}:{number}: {cell} has a second unit row")
            sides[cell] = (number, float(value))
            continue
        if not COUNT.fullmatch(value) or int(value) < 1:
            raise PlanError(f"{path}:{number}: units must be a positive integer, got {value!r}")
        caps = plan.setdefault(cell, {})
        if name in caps:
            raise PlanError(f"{path}:{number}: {cell} {name} listed twice")
        caps[name] = int(value)
    if not plan:
        raise PlanError(f"{path}: no capacitors")
    for cell, (number, _) in sides.items():
        if cell not in plan:
            raise PlanError(f"{path}:{number}: {cell} has a unit side but no capacitors")
    return plan, {cell: side for cell, (_, side) in sides.items()}


def schematic_rows(cell, folder=SCHEMATICS):
    """Capacitors that the schematic of a cell reads from the plan, and whether it reads the cell's unit row."""
    path = Path(folder) / f"{cell}.sch"
    if not path.is_file():
        raise PlanError(f"{cell}: no schematic {path.name} to read its plan rows from")
    text = path.read_text(encoding="utf-8")
    capacitors = list(dict.fromkeys(re.findall(rf"\bcapplan {cell} ([a-z][a-z0-9_]*)\b", text)))
    return capacitors, re.search(rf"\bcapunit {cell}\b", text) is not None


def check_rows(path, plan, sides, cell, folder=SCHEMATICS):
    """Refuse a plan whose rows for a cell are not those that the cell's schematic reads."""
    capacitors, unit = schematic_rows(cell, folder)
    found = plan.get(cell, {})
    missing = [name for name in capacitors if name not in found]
    if missing:
        raise PlanError(f"{path}: {cell} has no row for {', '.join(missing)}, which {cell}.sch reads")
    extra = [name for name in found if name not in capacitors]
    if extra:
        raise PlanError(f"{path}: {cell} has a row for {', '.join(extra)}, which {cell}.sch does not read")
    if unit and cell not in sides:
        raise PlanError(f"{path}: {cell} has no unit row, which {cell}.sch reads")
    if not unit and cell in sides:
        raise PlanError(f"{path}: {cell} has a unit row, which {cell}.sch does not read")
