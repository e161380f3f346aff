import subprocess
import sys
from pathlib import Path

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
