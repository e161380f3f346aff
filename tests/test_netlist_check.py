import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GOOD = """.subckt capmat_x A B VSS
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=17
.ends
"""


def check(tmp_path, text):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, "design/netlist_check.py", str(path)], cwd=ROOT,
                          capture_output=True, text=True).returncode


def test_good_netlist_passes(tmp_path):
    assert check(tmp_path, GOOD) == 0


def test_unevaluated_multiplier_fails(tmp_path):
    assert check(tmp_path, GOOD.replace("m=17", "m=?")) == 1


def test_bad_multiplier_fails(tmp_path):
    assert check(tmp_path, GOOD.replace("m=17", "m=0")) == 1
    assert check(tmp_path, GOOD.replace("m=17", "m=1.5")) == 1


def test_missing_or_flat_netlist_fails(tmp_path):
    assert check(tmp_path, None) == 1
    assert check(tmp_path, "") == 1
    assert check(tmp_path, "XC1 A B sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=17\n") == 1


def test_no_argument_fails():
    assert subprocess.run([sys.executable, "design/netlist_check.py"], cwd=ROOT).returncode == 1


# UNIT SIDE OF THE SCHEMATIC

def netlist_from_plan(tmp_path, plan_text):
    """capmat_cm netlisted by xschem from a copy of the schematics beside the given plan, then checked."""
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    (tmp_path / "loop").mkdir()
    (tmp_path / "loop" / "capplan.txt").write_text(plan_text)
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    (tmp_path / "out").mkdir()
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "-o", "out", "-N", "capmat_cm.spice",
                    "xschem/capmat_cm.sch"], cwd=tmp_path, env=os.environ | {"HOME": str(tmp_path / "home")},
                   capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "out" / "capmat_cm.spice"
    code = subprocess.run([sys.executable, "design/netlist_check.py", str(netlist)], cwd=ROOT,
                          capture_output=True, text=True).returncode
    return code, netlist.read_text() if netlist.is_file() else ""


def test_schematic_takes_the_unit_side_of_the_plan(tmp_path):
    plan = (ROOT / "loop" / "capplan.txt").read_text().replace("capmat_cm      unit       4", "capmat_cm unit 4.5")
    code, text = netlist_from_plan(tmp_path, plan)
    assert code == 0, text
    assert text.count("W=4.5 L=4.5") == 4, text


@pytest.mark.parametrize("row", ["capmat_cm unit four", "capmat_cm unit 0", "capmat_cm unit 4\ncapmat_cm unit 4", ""])
def test_schematic_without_one_good_unit_row_fails(tmp_path, row):
    plan = (ROOT / "loop" / "capplan.txt").read_text().replace("capmat_cm      unit       4", row)
    code, text = netlist_from_plan(tmp_path, plan)
    assert code == 1, text
