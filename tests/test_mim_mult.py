import functools
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent / "cases" / "mim_mult.spice"
NAMES = ("one_f", "m10_f", "m17_f", "mult17_f")
PRINTED = re.compile(r"^(\w+_f) = ([-+0-9.eE]+)$", re.M)


@functools.cache
def measured():
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert Path(os.environ.get("PDK_ROOT", ""), "sky130A").is_dir(), "PDK_ROOT does not hold sky130A"
    with tempfile.TemporaryDirectory(prefix="mim_mult_") as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        environment = os.environ | {"SPICE_USERINIT_DIR": folder}
        result = subprocess.run([ngspice, "-b", str(DECK)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?im)^\s*(error|fatal)\b", log), log
    found = {name: float(value) for name, value in PRINTED.findall(result.stdout)}
    assert set(found) == set(NAMES), f"expected {', '.join(NAMES)} in the log:\n{log}"
    assert found["one_f"] > 0, log
    return found


@pytest.mark.parametrize("name, units", [("m10_f", 10), ("m17_f", 17)])
def test_m_multiplies(name, units):
    capacitances = measured()
    assert capacitances[name] == pytest.approx(units * capacitances["one_f"], rel=0.01)


def test_mult_alone_is_one_unit():
    # Hence the schematics give the unit count as m
    capacitances = measured()
    assert capacitances["mult17_f"] == pytest.approx(capacitances["one_f"], rel=0.01)


def test_unit_is_a_seven_micron_mim():
    # The kit's 2 fF/um2 over 7.15 by 7.15 um at tt
    assert measured()["one_f"] == pytest.approx(102.245e-15, rel=0.01)
