import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "readout.limits.toml"


class SpecError(ValueError):
    pass


def load(path, error=SpecError):
    """The TOML file at path, raising error when it is missing or garbled."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not valid TOML ({reason})") from None


def rows(path=LIMITS):
    """Rows of the specification by name."""
    data = load(path)
    found = {}
    listed = data.get("spec")
    if not isinstance(listed, list) or not listed:
        raise SpecError(f"{path}: holds no [[spec]] row")
    for row in listed:
        name = row.get("name") if isinstance(row, dict) else None
        if not isinstance(name, str):
            raise SpecError(f"{path}: a [[spec]] row has no name")
        if name in found:
            raise SpecError(f"{path}: row {name} is given twice")
        found[name] = row
    return found


def limit(name, bound, path=LIMITS):
    """The min or max of one row of the specification."""
    row = rows(path).get(name)
    if row is None:
        raise SpecError(f"{path}: no row {name}")
    value = row.get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: row {name} has no numeric {bound}")
    return float(value)
