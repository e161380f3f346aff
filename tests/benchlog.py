import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(text, names):
    """The named figures printed as 'name = number'; every one must be there and be a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = set(names) - set(found)
    if missing:
        raise ValueError(f"the run printed no {', '.join(sorted(missing))}")
    return found


def simulate(bench, corner, names):
    """Figures of one signoff sim run of a bench on the extracted netlists."""
    log = ROOT / "build" / "signoff" / f"readout.sim.{bench}" / "spec" / bench / corner / "run.log"
    log.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "sim", "signoff/readout.toml", bench, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not log.is_file():
        raise RuntimeError(result.stdout + result.stderr)
    return figures(log.read_text(), names)
