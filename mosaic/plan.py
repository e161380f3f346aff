import re
from pathlib import Path

PLAN = Path(__file__).resolve().parent.parent / "loop" / "capplan.txt"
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
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: capacitor plan not found")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise PlanError(f"{path}: not UTF-8 text (byte {error.start})") from None
    plan, sides = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 3:
            raise PlanError(f"{path}:{number}: expected 'cell capacitor units' or 'cell unit SIDE', got {line!r}")
        cell, name, value = fields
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
