import re

CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def whole_number(value):
    return isinstance(value, int) and not isinstance(value, bool)


def cell_name_problem(layout, name):
    """Why a new cell cannot take this name, or None."""
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        return f"bad cell name {name!r}: letters, digits and '_', not starting with a digit"
    if layout.cell(name) is not None:
        return f"the layout already holds a cell named {name}"
    return None
