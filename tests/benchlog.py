import re
import subprocess
from pathlib import Path

from tests.workers import jobs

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


def run_bench(bench, corner, logs, schematic=False, *, out, at=()):
    """Figures of one signoff sim run of a bench, from the named logs of its run folder.

    logs pairs each log's name with the figures that it must hold. The run is on the extracted
    netlists, or on the schematics with schematic, in the folder out, with the parameters of at
    ("name=value") set.
    """
    command = ["signoff", "sim", "signoff/readout.toml", bench, "--corner", corner, "--out", str(out),
               "-j", str(jobs())]
    command += ["--schematic"] if schematic else []
    for setting in at:
        command += ["--at", setting]
    # signoff names a run with parameters set after them, in the order of their names
    run = corner + "".join(f"_{name}_{value}" for name, value in sorted(s.split("=", 1) for s in at))
    folder = Path(out) / "spec" / bench / run
    for name, _ in logs:
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not all((folder / name).is_file() for name, _ in logs):
        raise RuntimeError(result.stdout + result.stderr)
    found = {}
    for name, names in logs:
        found.update(figures((folder / name).read_text(), names))
    return found


def simulate(bench, corner, names, out):
    """Figures of one signoff sim run of a bench on the extracted netlists, in the folder out."""
    return run_bench(bench, corner, [("run.log", names)], out=out)
