import re
from pathlib import Path

PLAN = Path(__file__).resolve().parent.parent / "loop" / "capplan.txt"
NAME = re.compile(r"[a-z][a-z0-9_]*")
COUNT = re.compile(r"[0-9]+")


class PlanError(ValueError):
    pass


def read_plan(path=PLAN):
    """Unit counts of every capacitor, as {cell: {capacitor: units}} in file order."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: capacitor plan not found")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise PlanError(f"{path}: not UTF-8 text (byte {error.start})") from None
    plan = {}
    for number, line in enumerate(text.splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 3:
            raise PlanError(f"{path}:{number}: expected 'cell capacitor units', got {line!r}")
        cell, capacitor, units = fields
        if not NAME.fullmatch(cell) or not NAME.fullmatch(capacitor):
            raise PlanError(f"{path}:{number}: bad cell or capacitor name in {line!r}")
        if not COUNT.fullmatch(units) or int(units) < 1:
            raise PlanError(f"{path}:{number}: units must be a positive integer, got {units!r}")
        caps = plan.setdefault(cell, {})
        if capacitor in caps:
            raise PlanError(f"{path}:{number}: {cell} {capacitor} listed twice")
        caps[capacitor] = int(units)
    if not plan:
        raise PlanError(f"{path}: no capacitors")
    return plan
