import re
from pathlib import Path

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


def triples(path, what, form, error):
    """(line number, line, words) of every row of three words in a text file, with # comments.

    A missing file, one that is not UTF-8 and a row of other than three words raise error.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as problem:
        raise error(f"{path}: not UTF-8 text (byte {problem.start})") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3:
            raise error(f"{path}:{number}: expected {form}, got {line!r}")
        yield number, line, words


def keyed_rows(path, cells, keys, noun, error):
    """(line number, cell, key, value as text) of every 'cell key value' row of a sizes file.

    A cell other than those named (noun says what they are), an unknown key and a key listed twice
    for one cell raise error.
    """
    seen = set()
    for number, _, (cell, key, value) in triples(path, "sizes file", "'cell key value'", error):
        if cell not in cells:
            raise error(f"{path}:{number}: {cell} is not {noun}; one of {', '.join(cells)}")
        if key not in keys:
            raise error(f"{path}:{number}: unknown key {key!r} for {cell}; one of {', '.join(keys)}")
        if (cell, key) in seen:
            raise error(f"{path}:{number}: {cell} {key} listed twice")
        seen.add((cell, key))
        yield number, cell, key, value


def require_keys(path, table, cells, keys, error):
    """Raise error unless every named cell of the table has every key."""
    for cell in cells:
        missing = [key for key in keys if key not in table.get(cell, {})]
        if missing:
            raise error(f"{path}: {cell} has no {', '.join(missing)}")
