import json
import subprocess

from tests.benchlog import ROOT
from tests.workers import jobs


def write_library(folder, config, names):
    """A sign-off configuration of the cells drawn into folder, under the project's limits."""
    cells = ", ".join(f'"{name}"' for name in names)
    where = folder.relative_to(ROOT)
    config.write_text(f'include = "signoff/readout.limits.toml"\n\n[library]\ncells = [{cells}]\n'
                      f'layout = "{where}/gds/{{cell}}.gds"\n'
                      f'schematic = "{where}/spice/{{cell}}.spice"\n')


def drc_lvs(config, out):
    """The report of signoff's drc and lvs on a configuration, run in the folder out; a run that writes none fails."""
    report = out / "report.json"
    report.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs", "--out", str(out),
                             "-j", str(jobs())], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert report.is_file(), result.stdout + result.stderr
    return json.loads(report.read_text())
